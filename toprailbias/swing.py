"""Node swing beyond the rails from the bench probes."""

from toprailbias import measure, ngspice

PREFIX = "swing_"


def worst(path, start=0.0):
    """Largest excursion over every swing probe of a record from start on, and its probe."""
    vectors = ngspice.read_named(path)
    time = vectors.get("time")
    if time is None:
        raise measure.MeasureError(f"{path} holds no time vector")
    probes = {name[len(PREFIX):]: values for name, values in vectors.items()
              if name.startswith(PREFIX)}
    if not probes:
        raise measure.MeasureError(f"{path} holds no swing probe")
    if time[-1] <= start:
        raise measure.MeasureError(f"{path} ends at {time[-1]:.4g} s, before {start:.4g} s")
    late = time >= start
    peaks = {name: float(measure.series(values, name)[late].max())
             for name, values in probes.items()}
    name = max(sorted(peaks), key=lambda key: peaks[key])
    return peaks[name], name
