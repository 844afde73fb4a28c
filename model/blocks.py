"""Block simulations for the model."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from toprailbias import ngspice

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LOAD = "sky130_fd_pr__nfet_01v8"

# Drawn sizes of the core's devices
# The core is flat in the extracted netlist, so its blocks are rebuilt here from
# kit devices at the sizes that layout/core.py draws and LVS matches
UNIT = "w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3"
CASCODE = "w=10 l=1 ad=5 as=5 pd=11 ps=11"
CTAT = "w=6.75 l=4 m=8 mult=8 ad=3.4 as=3.4 pd=7.75 ps=7.75"
MIRROR_MAIN = "w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3"
MIRROR_CASCODE = "w=2 l=1 ad=1 as=1 pd=4 ps=4"
LOAD_DIODE = "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
CHAIN_UNIT = "sky130_fd_pr__res_high_po_1p41 l=1.715"
INPUT_UNIT = "sky130_fd_pr__res_high_po_1p41 l=67.945"
RV_UNIT = "sky130_fd_pr__res_high_po_0p69 l=42.41"
RB_UNIT = "sky130_fd_pr__res_high_po_0p69 l=43.41"
INPUT_UNITS = 8
RV_UNITS = 10
RB_UNITS = 12

# Summing mirror copies and their unit counts
DIODE_UNITS = 5
COPIES = {"share": 4, "feed": 29, "copy": 29, "knee": 1}

# Test rail of the PMOS blocks; their bulk is the rail, so a source-drain
# voltage measured here holds at any rail
TEST_RAIL = 5.5

# Trim block rail above its output, close to the legs' gate drop
TRIM_HEADROOM = 1.6


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 9)


# Sweep grids, volts and amperes
UNIT_VGS = grid(0.2, 2.2, 0.01)
UNIT_VDS = grid(0.02, 2.0, 0.04)
CASCODE_VG = grid(0.3, 2.8, 0.01)
CASCODE_VS = grid(0.0, 1.4, 0.04)
CASCODE_DRAIN = 2.0
CTAT_VGS = grid(0.3, 1.6, 0.005)
CTAT_VDS = grid(0.2, 3.2, 0.1)
MIRROR_SUM = grid(0.1e-6, 5e-6, 0.1e-6)
MIRROR_DRAIN = grid(0.0, 5.4, 0.2)
TRIM_INPUT = grid(1e-6, 12e-6, 0.25e-6)
TRIM_OUTPUT = grid(0.6, 4.4, 0.1)
LEGS_INPUT = grid(1e-6, 12e-6, 0.25e-6)
LEGS_OUTPUT = grid(0.2, 5.2, 0.2)
LOAD_CURRENT = grid(1e-6, 12e-6, 0.1e-6)

TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")


class BlockTableError(ValueError):
    pass


@dataclass
class Blocks:
    """Block tables of one temperature, arrays on their sweep grids."""

    temp: float
    code: int
    unit: np.ndarray            # drain current [vgs, vds]
    cascode: np.ndarray         # drain current [vg, vs]
    ctat: np.ndarray            # drain current [vgs, vds]
    copies: dict                # name -> copy current [sum, drain]
    mirror_gate: np.ndarray     # diode gate voltage [sum]
    mirror_sum: np.ndarray      # diode cascode gate (node sum) [sum]
    chain_unit: float           # one chain unit, ohm
    input_unit: float           # R_IN, all eight units
    rv: float                   # R_V, all ten units
    rb: float                   # summing mirror Rb, all twelve units
    trim_out: np.ndarray        # itrim current [input, output voltage]
    trim_is: np.ndarray         # input voltage [input]
    trim_gate: np.ndarray       # mirror gate [input]
    legs_out: np.ndarray        # out0 current [input, output voltage]
    legs_itrim: np.ndarray      # itrim voltage at the test rail [input]
    legs_gate: np.ndarray       # diode gate at the test rail [input]
    load: np.ndarray            # load diode voltage [current]


# Deck text

def _nested(first, second):
    """dc arguments sweeping `first` fastest."""
    (name1, values1), (name2, values2) = first, second
    return (f"dc {name1} {values1[0]:.9g} {values1[-1]:.9g} {values1[1] - values1[0]:.9g} "
            f"{name2} {values2[0]:.9g} {values2[-1]:.9g} {values2[1] - values2[0]:.9g}")


def _single(name, values):
    return f"dc {name} {values[0]:.9g} {values[-1]:.9g} {values[1] - values[0]:.9g}"


def circuits(code):
    """Test circuit of every block, by block name."""
    pins = [(code >> bit) & 1 for bit in reversed(range(5))]
    blocks = {}
    blocks["unit"] = [
        "* Nagata unit",
        f"Xunit u_d u_g 0 0 {NFET} {UNIT}",
        "Vunit_g u_g 0 1",
        "Vunit_d u_d 0 1",
    ]
    blocks["cascode"] = [
        "* Nagata cascode at the branch drain",
        f"Xcas c_d c_g c_s 0 {NFET} {CASCODE}",
        f"Vcas_d c_d 0 {CASCODE_DRAIN}",
        "Vcas_g c_g 0 1.5",
        "Vcas_s c_s 0 0.3",
    ]
    blocks["ctat"] = [
        "* Ctat diode and mirror device",
        f"Xctat t_d t_g 0 0 {NFET} {CTAT}",
        "Vctat_g t_g 0 0.8",
        "Vctat_d t_d 0 0.8",
    ]

    lines = [
        "* Resistor units",
        f"Xr_chain r_chain 0 0 {CHAIN_UNIT}",
        "Vr_chain r_chain 0 1",
    ]
    for name, units, unit in (("input", INPUT_UNITS, INPUT_UNIT), ("rv", RV_UNITS, RV_UNIT),
                              ("rb", RB_UNITS, RB_UNIT)):
        nodes = [f"r_{name}"] + [f"r_{name}_{index}" for index in range(1, units)] + ["0"]
        for index in range(units):
            lines.append(f"Xr_{name}{index + 1} {nodes[index]} {nodes[index + 1]} 0 {unit}")
        lines.append(f"Vr_{name} r_{name} 0 1")
    blocks["resistors"] = lines

    lines = [
        "* Summing mirror, diode on a current sink",
        f"Vm_rail m_vdd 0 {TEST_RAIL}",
        "Im_sum m_sum 0 1u",
    ]
    gate_nodes = ["m_gate"] + [f"m_b_{index}" for index in range(1, RB_UNITS)] + ["m_sum"]
    for index in range(RB_UNITS):
        lines.append(f"Xm_rb{index + 1} {gate_nodes[index]} {gate_nodes[index + 1]} 0 {RB_UNIT}")
    lines.append(f"Xm_d m_mid_d m_gate m_vdd m_vdd {PFET} {MIRROR_MAIN} m={DIODE_UNITS} "
                 f"mult={DIODE_UNITS}")
    lines.append(f"Xm_cd m_gate m_sum m_mid_d m_vdd {PFET} {MIRROR_CASCODE} m={DIODE_UNITS} "
                 f"mult={DIODE_UNITS}")
    lines.append("Vm_out m_out 0 1")
    for name, units in COPIES.items():
        lines.append(f"Xm_{name} m_mid_{name} m_gate m_vdd m_vdd {PFET} {MIRROR_MAIN} "
                     f"m={units} mult={units}")
        lines.append(f"Xm_c{name} m_d_{name} m_sum m_mid_{name} m_vdd {PFET} {MIRROR_CASCODE} "
                     f"m={units} mult={units}")
        lines.append(f"Vm_{name} m_d_{name} m_out 0")
    blocks["mirror"] = lines

    lines = [
        f"* Trim mirror at code {code}, rail {TRIM_HEADROOM:g} V above itrim",
        "It_in t_vdd t_is 1u",
        "Vt_out t_out 0 2",
        "Vt_meas t_out t_itrim 0",
        "Et_rail t_vdd t_top t_out 0 1",
        f"Vt_top t_top 0 {TRIM_HEADROOM:g}",
    ]
    for pin, level in zip(TRIM_PINS, pins):
        lines.append(f"Rt_{pin} t_{pin} {'t_vdd' if level else '0'} 1k")

    # Hold pd low, with the presence sink on the rail
    lines.append("Xt t_vdd 0 0 t_is t_itrim t_vdd " + " ".join(f"t_{pin}" for pin in TRIM_PINS)
                 + " trim_mirror")
    blocks["trim"] = lines

    lines = [
        "* Output legs on a current sink",
        f"Vl_rail l_vdd 0 {TEST_RAIL}",
        "Il_in l_itrim 0 5u",
        "Vl_out l_out 0 1",
    ]
    for index in range(4):
        lines.append(f"Vl_meas{index} l_out l_o{index} 0")
    lines.append("Vl_sense l_out l_sense 0")

    # Hold pdb at the rail and the range at 01 (rng1b high, rng0b low)
    lines.append("Xl l_vdd 0 l_vdd l_vdd 0 l_itrim l_o0 l_o1 l_o2 l_o3 l_sense output_legs")
    blocks["legs"] = lines

    blocks["load"] = [
        "* Output load diode",
        "Iload 0 d_load 5u",
        f"Xload d_load d_load 0 0 {LOAD} {LOAD_DIODE}",
    ]
    return blocks


# Sweep and saved vectors of every block
SWEEPS = {
    "unit": (_nested(("Vunit_g", UNIT_VGS), ("Vunit_d", UNIT_VDS)), "i(vunit_d)"),
    "cascode": (_nested(("Vcas_g", CASCODE_VG), ("Vcas_s", CASCODE_VS)), "i(vcas_s)"),
    "ctat": (_nested(("Vctat_g", CTAT_VGS), ("Vctat_d", CTAT_VDS)), "i(vctat_d)"),
    "resistors": ("op", "i(vr_chain) i(vr_input) i(vr_rv) i(vr_rb)"),
    "mirror": (_nested(("Im_sum", MIRROR_SUM), ("Vm_out", MIRROR_DRAIN)),
               " ".join(f"i(vm_{name})" for name in COPIES) + " v(m_gate) v(m_sum)"),
    "trim": (_nested(("It_in", TRIM_INPUT), ("Vt_out", TRIM_OUTPUT)),
             "i(vt_meas) v(t_is) v(xt.gate)"),
    "legs": (_nested(("Il_in", LEGS_INPUT), ("Vl_out", LEGS_OUTPUT)),
             "i(vl_meas0) v(l_itrim) v(xl.gate)"),
    "load": (_single("Iload", LOAD_CURRENT), "v(d_load)"),
}


def deck(header, netlists, name, temps, code):
    """Deck of one block, swept at each temperature into its own table."""
    analysis, vectors = SWEEPS[name]
    lines = [f"* toprailbias model block {name}, code {code}", f".include {header}"]
    if name in ("trim", "legs"):
        lines += [f".include {path}" for path in netlists]
    lines += ["", "\n".join(circuits(code)[name]), "", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(temps):
        lines += [f"set temp={float(temp):.6g}", analysis,
                  f"wrdata {name}_t{index:02d}.txt {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Tables

def _columns(path, count):
    """Vector columns of a single-scale table, scale dropped."""
    path = Path(path)
    if not path.is_file():
        raise BlockTableError(f"block table {path} is missing")
    try:
        _, *columns = ngspice.read_table(path, single_scale=True)
    except ngspice.ReadError as error:
        raise BlockTableError(f"block table {path} is unreadable: {error}") from None
    if len(columns) != count:
        raise BlockTableError(f"block table {path} has {len(columns)} vectors, expected {count}")
    return columns


def _surface(column, first, second, path):
    """Reshape a nested sweep (first swept fastest) to [first, second]."""
    expected = first.size * second.size
    if column.size != expected:
        raise BlockTableError(f"block table {path} has {column.size} points, expected "
                              f"{expected} ({first.size} by {second.size})")
    return column.reshape(second.size, first.size).T


def _line(column, values, path):
    if column.size != values.size:
        raise BlockTableError(f"block table {path} has {column.size} points, expected "
                              f"{values.size}")
    return column


def _trim_tables(path):
    """Output current, input voltage and gate of the trim mirror table at path."""
    trim_out, trim_is, trim_gate = _columns(path, 3)
    trim_out = _surface(trim_out, TRIM_INPUT, TRIM_OUTPUT, path)
    trim_is = _surface(trim_is, TRIM_INPUT, TRIM_OUTPUT, path)[:, 0]
    trim_gate = _surface(trim_gate, TRIM_INPUT, TRIM_OUTPUT, path)[:, 0]
    return trim_out, trim_is, trim_gate


def read(folder, temps, code):
    """Blocks of every temperature from the tables in folder."""
    folder = Path(folder)
    blocks = []
    for index, temp in enumerate(temps):
        tag = f"t{index:02d}"

        def table(name, count):
            path = folder / f"{name}_{tag}.txt"
            return path, _columns(path, count)

        path, (unit,) = table("unit", 1)
        unit = _surface(-unit, UNIT_VGS, UNIT_VDS, path)
        path, (cascode,) = table("cascode", 1)
        cascode = _surface(cascode, CASCODE_VG, CASCODE_VS, path)
        path, (ctat,) = table("ctat", 1)
        ctat = _surface(-ctat, CTAT_VGS, CTAT_VDS, path)

        path, currents = table("resistors", 4)
        if any(column.size != 1 for column in currents):
            raise BlockTableError(f"block table {path} must hold one operating point")
        chain, input_unit, rv, rb = (1.0 / -column[0] for column in currents)

        path, columns = table("mirror", len(COPIES) + 2)
        copies = {name: _surface(column, MIRROR_SUM, MIRROR_DRAIN, path)
                  for name, column in zip(COPIES, columns)}
        gate = _surface(columns[-2], MIRROR_SUM, MIRROR_DRAIN, path)[:, 0]
        summing = _surface(columns[-1], MIRROR_SUM, MIRROR_DRAIN, path)[:, 0]

        trim_out, trim_is, trim_gate = _trim_tables(folder / f"trim_{tag}.txt")

        path, (legs_out, legs_itrim, legs_gate) = table("legs", 3)
        legs_out = _surface(-legs_out, LEGS_INPUT, LEGS_OUTPUT, path)
        legs_itrim = _surface(legs_itrim, LEGS_INPUT, LEGS_OUTPUT, path)[:, 0]
        legs_gate = _surface(legs_gate, LEGS_INPUT, LEGS_OUTPUT, path)[:, 0]

        path, (load,) = table("load", 1)
        load = _line(load, LOAD_CURRENT, path)

        block = Blocks(temp=float(temp), code=code, unit=unit, cascode=cascode, ctat=ctat,
                       copies=copies, mirror_gate=gate, mirror_sum=summing, chain_unit=chain,
                       input_unit=input_unit, rv=rv, rb=rb, trim_out=trim_out, trim_is=trim_is,
                       trim_gate=trim_gate, legs_out=legs_out, legs_itrim=legs_itrim,
                       legs_gate=legs_gate, load=load)
        check(block, folder)
        blocks.append(block)
    return blocks


def check(block, source):
    """Reject tables whose currents have the wrong sign or shape."""
    problems = []
    for name in ("unit", "ctat", "cascode"):
        surface = getattr(block, name)
        if np.any(surface[-1] <= surface[0]) or np.any(surface[-1] <= 0):
            problems.append(f"{name} current does not rise with gate voltage")
    for name, surface in block.copies.items():
        if np.any(surface[:, 0] <= 0):
            problems.append(f"{name} copy carries no current at its lowest drain voltage")
    for name in ("chain_unit", "input_unit", "rv", "rb"):
        if getattr(block, name) <= 0:
            problems.append(f"{name} resistance is not positive")
    if np.any(block.trim_out[:, -1] <= 0) or np.any(np.diff(block.trim_is) <= 0):
        problems.append("trim mirror input or output is not monotonic")
    if np.any(block.legs_out[:, 0] <= 0) or np.any(np.diff(block.legs_itrim) >= 0):
        problems.append("output legs input or output is not monotonic")
    if np.any(np.diff(block.load) <= 0):
        problems.append("load diode voltage does not rise with current")
    if problems:
        raise BlockTableError(f"blocks at {block.temp:g} C from {source}: " + "; ".join(problems))


# Runs

def simulate(header, netlists, folder, temps, code):
    """Run every block at each temperature and read the tables back."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*_t[0-9][0-9].txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in SWEEPS:
        ngspice.run(deck(header, netlists, name, temps, code), folder, name)
    return read(folder, temps, code)


def simulate_trim(header, netlists, folder, base, code):
    """Rerun the trim mirror alone at another code, every other table kept from base."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("trim_t[0-9][0-9].txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    temps = [block.temp for block in base]
    ngspice.run(deck(header, netlists, "trim", temps, code), folder, "trim")

    # Swap the trim tables of each temperature in the order of base
    retrimmed = []
    for index, block in enumerate(base):
        trim_out, trim_is, trim_gate = _trim_tables(folder / f"trim_t{index:02d}.txt")
        block = replace(block, code=code, trim_out=trim_out, trim_is=trim_is, trim_gate=trim_gate)
        check(block, folder)
        retrimmed.append(block)
    return retrimmed
