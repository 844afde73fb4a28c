"""Output noise measurement."""

import math
from pathlib import Path
import re

import numpy as np

from toprailbias import fixture, ngspice
from toprailbias.trim import bits

UNTRIMMED = 14
SWEEP = (0.1, 1e6)
POINTS_PER_DECADE = 20
BAND = (0.1, 1e4)
SPOTS = ((1.0, "1hz"), (10.0, "10hz"), (1e3, "1khz"), (1e5, "100khz"))
PICO = 1e12

# Cross-check limits
# The band integral from the density table must meet ngspice's own integral, and a negative
# term outside the switches is tolerated only far below the total.
INTEGRAL_TOLERANCE = 0.01
STRAY_SHARE = 1e-6
DEVICE_TOLERANCE = 1e-4

MOS = "sky130_fd_pr__nfet_g5v0d10v5"
TRIM = "xdut.xtrim"
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
TOTAL = "onoise_total"
DENSITY = "density.txt"
COLUMNS = ("onoise_spectrum", "switches")

# Mirror device under each switch
ALWAYS_ON = {"xsin": "xmin", "xsfix": "xmfix"}
SEGMENTS = {f"xs{bit}": f"xm{bit}" for bit in range(5)}

RAIL_LINE = re.compile(r"^Vrail vin 0 (\S+)$", re.MULTILINE)
KLU = re.compile(r"^\s*using klu", re.IGNORECASE | re.MULTILINE)


class NoiseError(ValueError):
    pass


# Density tables

def _table(frequency, density, name="density"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise NoiseError(f"{name} needs at least two frequencies")
    if density.shape != frequency.shape:
        raise NoiseError(f"{name} has {density.size} values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name} holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{name} frequencies are not positive and rising")
    if np.any(density <= 0):
        raise NoiseError(f"{name} is not positive at every frequency")
    return frequency, density


def _inside(frequency, value, name):
    if not frequency[0] * (1 - 1e-9) <= value <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: {value:g} Hz is outside the table's "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return min(max(value, frequency[0]), frequency[-1])


def density_at(frequency, density, at, name="density"):
    """Power density at one frequency, interpolated as a power law."""
    frequency, density = _table(frequency, density, name)
    at = _inside(frequency, float(at), name)
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrate(frequency, density, low, high, name="density"):
    """Power density (A^2/Hz) integrated from low to high (A^2), each segment a power law."""
    frequency, density = _table(frequency, density, name)
    if not low < high:
        raise NoiseError(f"{name}: band {low:g} to {high:g} Hz is empty")
    low = _inside(frequency, float(low), name)
    high = _inside(frequency, float(high), name)

    # Cut the table at the band edges
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))

    # Sum the power-law segments
    ratio = points[1:] / points[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    area = np.where(flat, values[:-1] * points[:-1] * np.log(ratio),
                    values[:-1] * points[:-1] * (ratio ** exponent - 1) / exponent)
    return float(area.sum())


def rms(frequency, density, low, high, name="density"):
    return math.sqrt(integrate(frequency, density, low, high, name))


def read_density(path, columns=COLUMNS):
    """Frequency and the named columns of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"density table {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"density table {path} is empty")
    names = [name.lower() for name in lines[0]]
    if names[:1] != ["frequency"]:
        raise NoiseError(f"density table {path} has no frequency heading: {' '.join(lines[0])}")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise NoiseError(f"density table {path} has no column {', '.join(missing)}")
    try:
        frequency, *vectors = ngspice.read_table(path, single_scale=True)
    except ngspice.ReadError as error:
        raise NoiseError(f"density table unreadable: {error}") from None
    if len(vectors) != len(names) - 1:
        raise NoiseError(f"density table {path} has {len(vectors) + 1} columns "
                         f"under {len(names)} headings")
    table = dict(zip(names[1:], vectors))
    return frequency, {name: table[name.lower()] for name in columns}


# Device contributions

def device_totals(values, prefix=TOTAL):
    """Integrated noise of each device from ngspice's noise totals, with the circuit total.

    values maps printed names to numbers. A device's generators carry its name and a suffix,
    so a name with a shorter printed name before a separator is a generator, and every
    device must equal the sum of its generators.
    """
    if prefix not in values:
        raise NoiseError(f"no {prefix} among the printed totals")
    total = float(values[prefix])
    names = [name[len(prefix) + 1:] for name in values
             if name.startswith(prefix) and name != prefix and name[len(prefix)] in "._"]
    if not names:
        raise NoiseError(f"no device totals under {prefix}; was pts_per_summary given?")
    by_name = {name: float(values[f"{prefix}{sep}{name}"])
               for name in names for sep in "._" if f"{prefix}{sep}{name}" in values}
    present = set(names)

    def parent(name):
        for position, char in enumerate(name):
            if char in "._" and name[:position] in present:
                return name[:position]
        return None

    devices, generators = {}, {}
    for name in names:
        owner = parent(name)
        if owner is None:
            devices[name] = by_name[name]
        else:
            generators.setdefault(owner, 0.0)
            generators[owner] += by_name[name]

    # Check the generators and the devices add up
    scale = max(abs(total), max(abs(value) for value in devices.values()))
    for name, value in devices.items():
        if name in generators and abs(generators[name] - value) > DEVICE_TOLERANCE * scale:
            raise NoiseError(f"generators of {name} sum to {generators[name]:.4g}, not {value:.4g}")
    if abs(sum(devices.values()) - total) > DEVICE_TOLERANCE * scale:
        raise NoiseError(f"devices sum to {sum(devices.values()):.4g}, not the total {total:.4g}")
    return devices, total


def switch_names(code):
    """Trim switches that are fully on at a code: the input and fixed ones and the set bits."""
    on = [f"xs{4 - index}" for index, level in enumerate(bits(code)) if level]
    return tuple(ALWAYS_ON) + tuple(sorted(on))


def device_name(switch, path=TRIM):
    return f"m.{path}.{switch}.m{MOS}"


def select_switches(devices, code, path=TRIM):
    """The fully-on trim switches among the device totals, by exact name."""
    wanted = {device_name(switch, path): switch for switch in switch_names(code)}
    found = {wanted[name]: value for name, value in devices.items() if name in wanted}
    missing = sorted(set(wanted.values()) - set(found))
    if missing:
        raise NoiseError(f"switches {', '.join(missing)} have no noise term under {path}")
    return found


def worst(terms):
    """Name and value of the term of largest magnitude."""
    if not terms:
        raise NoiseError("no terms to choose from")
    name = max(terms, key=lambda key: abs(terms[key]))
    return name, terms[name]


def stray_negative(devices, excluded, total, share=STRAY_SHARE):
    """Negative device terms outside the excluded ones, checked to be negligible."""
    stray = {name: value for name, value in devices.items()
             if value < 0 and name not in excluded}
    if stray and abs(sum(stray.values())) > share * abs(total):
        name, value = worst(stray)
        raise NoiseError(f"{len(stray)} devices other than the switches give negative noise, "
                         f"{name} the most at {value:.3g}")
    return stray


def signed_root(value):
    return math.copysign(math.sqrt(abs(value)), value)


# Decks

def rail_with_ac(body):
    """Harness body with the rail made the noise input source."""
    found = RAIL_LINE.findall(body)
    if len(found) != 1:
        raise NoiseError(f"harness has {len(found)} plain Vrail lines, expected one")
    return RAIL_LINE.sub(lambda match: f"Vrail vin 0 DC {match.group(1)} AC 1", body)


def pin_sources(code, vdd):
    return [f"Vpin_{pin} {pin} 0 {vdd:.6g}" if level else f"Vpin_{pin} {pin} 0 0"
            for pin, level in zip(TRIM_PINS, bits(code))]


def _noise_control(switch_vectors, band_totals=False):
    switches = " + ".join(f"onoise.{name}" for name in switch_vectors) or "0*onoise_spectrum"
    low, high = SWEEP

    # Keep every device's term with pts_per_summary 1. Each .noise makes a density plot and an
    # integrated one, so the band totals of the second run are in noise4.
    lines = [
        f"noise v(probe) vrail dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
        "setplot noise1",
        f"let switches = {switches}",
        f"wrdata {DENSITY} onoise_spectrum switches",
    ]
    if band_totals:
        lines += [f"noise v(probe) vrail dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1",
                  "setplot noise4", "print all"]
    return lines


def _head():
    return ["set sqrnoise", "set wr_singlescale", "set wr_vecnames"]


def _device(path, name, model=MOS):
    return f"@m.{path}.{name}.m{model}"


def operating_vectors(code):
    """Operating-point prints of the whole circuit: block currents, held nodes and switches."""
    vectors = {
        "is_a": f"{_device(TRIM, 'xcin')}[id]",
        "itrim_a": f"{_device(TRIM, 'xcout')}[id]",
        "itrim_v": "v(xdut.itrim)",
        "sense_v": "v(xdut.sense)",
    }
    for switch in switch_names(code):
        below = {**ALWAYS_ON, **SEGMENTS}[switch]
        vectors[f"gds_{switch}"] = f"{_device(TRIM, switch)}[gds]"
        vectors[f"gds_{below}"] = f"{_device(TRIM, below)}[gds]"
    return vectors


def whole_deck(header, netlist, code, vdd, output):
    body = rail_with_ac(fixture.harness(code, vdd))
    body += f"\n* Output current as a voltage\nHsense probe 0 Vmeas{output} 1\n"
    control = _head() + ["op", f"let dc_a = i(vmeas{output})"]
    prints = ["dc_a"]
    if output == 0:
        for name, vector in operating_vectors(code).items():
            control.append(f"let {name} = {vector}")
            prints.append(name)
    control.append(f"print {' '.join(prints)}")
    switches = [device_name(switch) for switch in switch_names(code)]
    control += _noise_control(switches, band_totals=True)
    return fixture.deck_text(f"toprailbias output noise, out{output}, code {code}", header,
                             netlist, None, body, control)


def core_deck(header, netlist, code, vdd, itrim_v, sense_v):
    lines = [
        "* Rail",
        f"Vrail vin 0 DC {vdd:.6g} AC 1",
        "Rrail vin vdd 10",
        "Vpd pd 0 0",
        "xcore vdd 0 pd vdd is knee refa hdrm core",
        "",
        "* Trim mirror as the load of is, its output held",
        "Vmeas is is_trim 0",
        "Hsense probe 0 Vmeas 1",
        "xtrim vdd 0 pd is_trim itrim sense " + " ".join(TRIM_PINS) + " trim_mirror",
        f"Vitrim itrim 0 {itrim_v:.9g}",
        *pin_sources(code, vdd),
        "",
        "* Bias-good as the load of refa, knee and hdrm, its sense input held",
        "xbiasgood vdd 0 pd vdd refa knee hdrm sense steady bg biasgood",
        f"Vsense sense 0 {sense_v:.9g}",
        "Xbgn bgn bg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "Xbgp bgn bg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    control = _head() + ["op", "let dc_a = i(vmeas)", "print dc_a"]
    control += _noise_control([device_name(switch, "xtrim") for switch in switch_names(code)])
    return fixture.deck_text(f"toprailbias core noise into the trim mirror, code {code}", header,
                             netlist, None, "\n".join(lines), control)


def trim_deck(header, netlist, code, vdd, is_a, itrim_v):
    lines = [
        "* Rail",
        f"Vrail vin 0 DC {vdd:.6g} AC 1",
        "Rrail vin vdd 10",
        "",
        "* Noiseless input current, output held",
        f"Iis 0 is DC {is_a:.9g}",
        "xtrim vdd 0 0 is itrim vdd " + " ".join(TRIM_PINS) + " trim_mirror",
        "Vmeas hold itrim 0",
        "Hsense probe 0 Vmeas 1",
        f"Vhold hold 0 {itrim_v:.9g}",
        *pin_sources(code, vdd),
    ]
    control = _head() + ["op", "let dc_a = i(vmeas)", "print dc_a"]
    control += _noise_control([device_name(switch, "xtrim") for switch in switch_names(code)])
    return fixture.deck_text(f"toprailbias trim mirror noise, code {code}", header, netlist, None,
                             "\n".join(lines), control)


def legs_deck(header, netlist, vdd, itrim_a, sense_v):
    lines = [
        "* Rail",
        f"Vrail vin 0 DC {vdd:.6g} AC 1",
        "Rrail vin vdd 10",
        "",
        "* Noiseless sink on itrim, sense held",
        "xlegs vdd 0 vdd vdd 0 itrim out0 out1 out2 out3 sense output_legs",
        f"Isink itrim 0 DC {itrim_a:.9g}",
        f"Vsense sense 0 {sense_v:.9g}",
        "",
        "* Output loads",
    ]
    for index, output in enumerate(fixture.OUTPUTS):
        lines.append(f"Vmeas{index} {output} load{index} 0")
        lines.append(f"Xload{index} load{index} load{index} 0 0 sky130_fd_pr__nfet_01v8 "
                     "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines.append("Hsense probe 0 Vmeas0 1")
    control = _head() + ["op", "let dc_a = i(vmeas0)", "print dc_a"]
    control += _noise_control([])
    return fixture.deck_text("toprailbias output legs noise", header, netlist, None,
                             "\n".join(lines), control)


# Runs

def check_solver(log, source):
    """Reject a log solved with KLU, which breaks .noise."""
    if KLU.search(log):
        raise NoiseError(f"{source} was solved with KLU; leave the solver at its default "
                         "for .noise")


def run(deck, workdir):
    log = fixture.run(deck, workdir, "noise")
    check_solver(log, Path(workdir) / "noise.log")
    return log


def _clean(folder, name):
    frequency, table = read_density(folder / DENSITY)
    clean = table["onoise_spectrum"] - table["switches"]
    _table(frequency, clean, f"{name} density without switch terms")
    return frequency, clean, table["switches"]


def whole(header, netlist, folder, code, vdd, output):
    """Whole-circuit noise of one output, without the switch terms."""
    workdir = Path(folder) / f"out{output}"
    log = run(whole_deck(header, netlist, code, vdd, output), workdir)
    values = ngspice.read_prints(log)
    frequency, clean, switches = _clean(workdir, f"out{output}")

    # Check the band integral against ngspice's own device totals
    devices, total = device_totals(values)
    excluded = select_switches(devices, code)
    stray_negative(devices, {device_name(switch) for switch in excluded}, total)
    band = total - sum(excluded.values())
    integral = integrate(frequency, clean, *BAND, name=f"out{output}")
    if abs(integral / band - 1) > INTEGRAL_TOLERANCE:
        raise NoiseError(f"out{output}: table integral {integral:.4g} A^2 misses ngspice's "
                         f"{band:.4g} A^2 over {BAND[0]:g} to {BAND[1]:g} Hz")
    return {"frequency": frequency, "density": clean, "switch_density": switches,
            "devices": devices, "switches": excluded, "band": band, "values": values,
            "current": values["dc_a"]}


def block(deck, folder, name):
    workdir = Path(folder) / name
    log = run(deck, workdir)
    current = ngspice.read_prints(log, ["dc_a"])["dc_a"]
    frequency, clean, _ = _clean(workdir, name)
    return frequency, clean, current


def measure(header, netlist, folder, vdd, temp, code=UNTRIMMED, outputs=range(4)):
    """Every noise run at one corner: the outputs and the blocks at out0's operating point.

    The model's composition of the blocks is added by model.noise.compose.
    """
    folder = Path(folder)
    results = {}
    for output in outputs:
        fixture.progress(f"out{output}: whole-circuit noise at {vdd:g} V, code {code}")
        results[output] = whole(header, netlist, folder, code, vdd, output)
    first = results[0]
    values = first["values"]
    fixture.progress(f"  is {values['is_a'] * 1e6:.4f} uA, itrim {values['itrim_a'] * 1e6:.4f} uA "
                     f"at {values['itrim_v']:.4f} V, out0 {first['current'] * 1e6:.4f} uA")

    # Run the blocks at the whole circuit's operating point
    fixture.progress("core into the trim mirror input")
    frequency, core, is_a = block(
        core_deck(header, netlist, code, vdd, values["itrim_v"], values["sense_v"]), folder, "core")
    fixture.progress("trim mirror from a noiseless input")
    trim_frequency, trim, itrim_a = block(
        trim_deck(header, netlist, code, vdd, values["is_a"], values["itrim_v"]), folder, "trim")
    fixture.progress("output legs from a noiseless sink")
    legs_frequency, legs, out0_a = block(
        legs_deck(header, netlist, vdd, values["itrim_a"], values["sense_v"]), folder, "legs")
    for other in (trim_frequency, legs_frequency, first["frequency"]):
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
            raise NoiseError("block runs do not share one frequency grid")

    # Check each block runs at the whole circuit's currents
    for name, block_a, whole_a in (("is", is_a, values["is_a"]),
                                   ("itrim", itrim_a, values["itrim_a"]),
                                   ("out0", out0_a, first["current"])):
        if abs(block_a / whole_a - 1) > INTEGRAL_TOLERANCE:
            raise NoiseError(f"block run gives {name} {block_a * 1e6:.4f} uA, the whole circuit "
                             f"{whole_a * 1e6:.4f} uA")

    return {"outputs": results, "frequency": frequency, "core": core, "trim": trim, "legs": legs,
            "itrim_a": itrim_a, "out0_a": out0_a, "code": code}


def write_table(result, path):
    """Density of out0 and of the model and blocks, for the plots."""
    first = result["outputs"][0]
    columns = {
        "frequency": result["frequency"],
        "out0": first["density"],
        "switches": first["switch_density"],
        "model": result["model"],
        "is": result["core"],
        "trim": result["trim"],
        "legs": result["legs"],
    }
    lines = ["# power densities in A^2/Hz, out0 without the fully-on trim switch terms",
             " ".join(f"{name:>16}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:16.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_written(path):
    """Columns of a table from write_table."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise table {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise NoiseError(f"noise table {path} holds no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"noise table {path} has a row that is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"noise table {path} rows do not match its {len(names)} headings")
    return dict(zip(names, rows.T))


def figures(result):
    """Figures of one corner in pA/sqrt(Hz), pA rms and percent."""
    out = []
    for output, data in result["outputs"].items():
        for frequency, label in SPOTS:
            value = density_at(data["frequency"], data["density"], frequency, f"out{output}")
            out.append((f"out{output}_density_{label}_pa", math.sqrt(value) * PICO))
        out.append((f"out{output}_rms_pa", rms(data["frequency"], data["density"], *BAND,
                                               f"out{output}") * PICO))

    first = result["outputs"][0]
    frequency = result["frequency"]
    transistors = integrate(frequency, first["density"], *BAND, "out0")
    model = integrate(frequency, result["model"], *BAND, "model")
    out += [
        ("is_rms_pa", rms(frequency, result["core"], *BAND, "is") * PICO),
        ("trim_rms_pa", rms(frequency, result["trim"], *BAND, "trim mirror") * PICO),
        ("legs_rms_pa", rms(frequency, result["legs"], *BAND, "output legs") * PICO),
        ("switch_terms_pa", signed_root(sum(first["switches"].values())) * PICO),
        ("switch_bound_pa", math.sqrt(sum(result["bounds"].values())) * PICO),
        ("model_rms_pa", math.sqrt(model) * PICO),
        ("model_error_pct", abs(math.sqrt(model / transistors) - 1) * 100),
    ]
    return out


def report(result, temp, share=0.005):
    """Progress lines: the leading devices of out0, the switch terms and their bounds."""
    first = result["outputs"][0]
    devices, band = first["devices"], first["band"]
    excluded = {device_name(switch) for switch in first["switches"]}
    fixture.progress(f"out0 devices over {BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz, by ngspice's "
                     f"own integral {math.sqrt(band) * PICO:.2f} pA rms without the switch terms "
                     f"(those at {share * 100:g}% of it or more):")
    ranked = sorted(((value, name) for name, value in devices.items() if name not in excluded),
                    reverse=True)
    for value, name in ranked:
        if value < share * band:
            break
        fixture.progress(f"  {name:56s} {math.sqrt(value) * PICO:9.2f} pA  "
                         f"{value / band * 100:5.1f}%")
    fixture.progress(f"  {sum(1 for value, _ in ranked if value < share * band)} smaller devices; "
                     f"every device is in out0/noise.log")

    # Report the excluded switches against their bounds
    fixture.progress("fully-on trim switches, excluded because the kit's model gives them "
                     "negative thermal noise:")
    values = first["values"]
    for switch, value in first["switches"].items():
        bound = result["bounds"][switch]
        fixture.progress(f"  {switch:6s} R_on {1 / values[f'gds_{switch}']:7.1f} ohm, "
                         f".noise term {signed_root(value) * PICO:+9.4f} pA, "
                         f"bound {math.sqrt(bound) * PICO:8.4f} pA")
    bound = math.sqrt(sum(result["bounds"].values()))
    fixture.progress(f"  bound of all switches {bound * PICO:.4f} pA at {temp:g} C, "
                     f"against {math.sqrt(band) * PICO:.2f} pA without them")
    fixture.progress(f"model gains: trim mirror {result['trim_scale']:.5f} and legs "
                     f"{result['legs_scale']:.5f} of their drawn ratios")
