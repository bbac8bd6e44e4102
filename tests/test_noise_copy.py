"""Tests of the model bench's noise copies, taken from the netlist it simulates."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from tools import netcopy as nc  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EXTRACTED = os.path.join(CASES, "ring_noise_copy.spice")
SPLIT = os.path.join(CASES, "ring_split_sources.spice")
BOLTZMANN = 1.380649e-23


def text_of(path):
    with open(path) as f:
        return f.read()


def params_of(path, name):
    """The parameter tokens of a device line of a netlist file."""
    for line in text_of(path).splitlines():
        words = line.split()
        if words and words[0] == name:
            return [w for w in words if "=" in w]
    raise KeyError(name)


def width(fet):
    p = {k: float(v) for k, v in (t.split("=") for t in fet.params)}
    return p["w"] * p.get("m", 1), p["l"]


def ngspice(tmp_path, name, text):
    if not any(os.access(os.path.join(d, "ngspice"), os.X_OK)
               for d in os.environ.get("PATH", "").split(os.pathsep)):
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    return done.stdout


# ---------------------------------------------------------------- ring copies

def test_ring_copy_takes_the_extracted_devices():
    copy = nc.stage_copy(nc.read_netlist(EXTRACTED), "ring", "o0p")
    names = {k: f.name for k, f in copy.paths.items()}
    print("o0p copy:", names, "sources", [f.name for s in "pn" for f in copy.sources[s]])
    assert names == {"fast_p": "X4", "fast_n": "X5", "starved_p": "X2", "starved_n": "X3",
                     "cross_p": "X6", "cross_n": "X7"}
    assert copy.stage_input == "o135p"
    assert copy.nodes == {"p": "xs4_spa", "n": "xs4_sna"}
    assert [f.name for f in copy.sources["p"]] == ["X0"]
    assert [f.name for f in copy.sources["n"]] == ["X1"]
    assert [f.name for f in copy.left_out] == ["X8"]

    # Every parameter as the netlist has it; a device met the other way round keeps its own
    # areas on its own terminals
    for key in ("fast_p", "starved_p", "starved_n", "cross_p", "cross_n"):
        assert copy.paths[key].params == params_of(EXTRACTED, names[key])
    fast_n = copy.paths["fast_n"]
    assert (fast_n.d, fast_n.s) == ("o0p", "vss")
    assert fast_n.params == ["w=2", "l=0.15", "as=0.58", "ad=0.29", "ps=4.58", "pd=2.58",
                             "mult=1", "m=1"]
    source = copy.sources["p"][0]
    assert (source.d, source.g, source.s) == ("xs4_spa", "vbp34", "vdd")
    assert source.params == ["w=4", "l=0.3", "as=0.66", "ad=0.56", "ps=4.99667", "pd=4.28",
                             "mult=12", "m=12"]

    # The ring's sizes: 4/2 um fast, 10/5 um starved, 48/0.3 and 24/0.3 um sources
    got = {k: width(f) for k, f in copy.paths.items()}
    got.update({f"source_{s}": width(copy.sources[s][0]) for s in "pn"})
    assert got == {"fast_p": (4, 0.15), "fast_n": (2, 0.15), "starved_p": (10, 0.15),
                   "starved_n": (5, 0.15), "cross_p": (5, 0.15), "cross_n": (5, 0.15),
                   "source_p": (48, 0.3), "source_n": (24, 0.3)}


def test_ring_copy_from_the_schematic_takes_its_stage_devices():
    path = os.path.join(ROOT, "spice", "ring.sp")
    copy = nc.stage_copy(nc.read_subckts(text_of(path)), "ring", "o0p")
    stage = nc.read_subckts(text_of(path)).cell("ring_stage")
    lines = {w[0]: [t for t in w if "=" in t] for w in stage.cards}
    want = {"fast_p": "xmpfa", "fast_n": "xmnfa", "starved_p": "xmpsa", "starved_n": "xmnsa",
            "cross_p": "xmxpb", "cross_n": "xmxnb"}
    for key, name in want.items():
        print(f"{key}: {copy.paths[key].describe()}")
        assert copy.paths[key].name == "xs4_" + name
        assert copy.paths[key].params == lines[name]
    assert [f.name for f in copy.sources["p"]] == ["xs4_xmpca", "xs4_xmpda"]
    assert [f.name for f in copy.sources["n"]] == ["xs4_xmnca", "xs4_xmnda"]
    assert copy.sources["p"][0].params == lines["xmpca"]
    assert copy.nodes == {"p": "xs4_spa", "n": "xs4_sna"}


def test_ring_copy_leaves_the_band_keepers_out():
    # A keeper sits on the tap with its source on a plate, like a starved switch, but its gate
    # is a band line: it must be left out, not taken for a second switch
    copy = nc.stage_copy(nc.read_subckts(text_of(os.path.join(ROOT, "spice", "ring.sp"))),
                         "ring", "o0p")
    keepers = sorted(f.name for f in copy.left_out if f.g in ("b0", "b1", "b2", "b3"))
    assert keepers == ["xbk0p_xk0", "xbk0p_xk1", "xbk0p_xk2", "xbk0p_xk3"]
    assert copy.paths["starved_p"].g == "o135p"


def test_edited_size_reaches_the_noise_deck(tmp_path):
    # The copy follows the netlist: a source drawn 5 um wide is copied 5 um wide at every
    # bias point, where a typed copy would keep its old size
    edited = tmp_path / "edited.spice"
    edited.write_text(text_of(EXTRACTED).replace(
        "X0 vdd vbp34 xs4_spa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3",
        "X0 vdd vbp34 xs4_spa vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3"))
    copy = nc.stage_copy(nc.read_netlist(str(edited)), "ring", "o0p")
    assert width(copy.sources["p"][0]) == (60, 0.3)
    nets = {"o0p": "o0p", "o135p": "o135p", "o0n": "o0n", "vbp34": "vbp34", "vbn34": "vbn34"}
    points = [{"x": j / 2, "v(o0p)": 0.9, "v(o0n)": 0.9, "v(o135p)": 0.9, "v(vbp34)": 0.6,
               "v(vbn34)": 0.7} for j in range(2)]
    lines, outputs = model.ring_noise_deck(1.8, points, copy, nets)
    sources = [ln for ln in lines if ln.startswith("xs") and "_starved_p_" in ln.split()[0]]
    print("\n".join(sources))
    assert len(sources) == 2 and all(" w=5 l=0.3 " in ln and "m=12" in ln for ln in sources)
    assert len(outputs) == 2 * len(model.RING_PATH_NAMES)
    assert any(ln.startswith("xm0_fast_n a0_fast_n g0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15")
               for ln in lines)


@pytest.mark.parametrize("change, message", [
    (("X4 ", "* X4 "), "0 fast PMOS"),
    (("X0 ", "* X0 "), "no starved source on xs4_spa"),
    (("X3 ", "* X3 "), "0 starved NMOS switches"),
    (("Cw0 ", "X99 o0p o0n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\nCw0 "), "2 cross PMOS"),
    (("X1 xs4_sna vbn34 vss vss", "X1 xs4_sna vbn34 vdd vss"), "no NMOS source from vss"),
])
def test_missing_or_extra_device_fails(tmp_path, change, message):
    edited = tmp_path / "edited.spice"
    edited.write_text(text_of(EXTRACTED).replace(*change, 1))
    with pytest.raises(nc.NetlistError) as err:
        nc.stage_copy(nc.read_netlist(str(edited)), "ring", "o0p")
    print(err.value)
    assert message in str(err.value)


def test_split_sources_need_no_new_code():
    copy = nc.stage_copy(nc.read_netlist(SPLIT), "ring", "o0p")
    assert [(f.name, f.g) for f in copy.sources["p"]] == [("X0", "vbp34"), ("X21", "vbps")]
    assert [(f.name, f.g) for f in copy.sources["n"]] == [("X1", "vbn34"), ("X22", "vbns")]
    assert all(f.d == copy.nodes[s] for s in "pn" for f in copy.sources[s])
    assert copy.source_gates() == ["vbn34", "vbns", "vbp34", "vbps"]
    assert nc.half_of("vbn34", model.HALVES) == "34"
    assert nc.half_of("vbps", model.HALVES) is None


def test_replica_of_the_wrong_half_fails(tmp_path):
    edited = tmp_path / "edited.spice"
    edited.write_text(text_of(EXTRACTED).replace("X13 vdd vbp12 xs1_spa", "X13 vdd vbp34 xs1_spa"))
    netlist = nc.read_netlist(str(edited))
    top = {p: p for p in netlist.cell("ring").ports}
    with pytest.raises(RuntimeError, match="not a node of half 12"):
        model.replica_sources(netlist, top)


# ---------------------------------------------------------------- half weighting

FAKE_KIT = """* linear stand-ins for the kit's transistors: 10 uS per square, no noise
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 mult=1
g1 d s g s {1e-5*w/l}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 mult=1
g1 s d s g {1e-5*w/l}
.ends
"""


def replica_gain(tmp_path, ac):
    """v(nrep) of the split case's replicas for unit AC on the bias lines in ac (line -> sign:
    +1 raises an NMOS source's current, -1 on a PMOS line does)."""
    netlist = nc.read_netlist(SPLIT)
    top = {p: p for p in netlist.cell("ring").ports}
    lines = ["* replica half weighting", FAKE_KIT, "vdd vdd 0 1.8", "vss vss 0 0",
             "vdm dmid 0 0.9"]
    for line, dc in (("vbp12", 1.0), ("vbn12", 0.7), ("vbp34", 1.0), ("vbn34", 0.7),
                     ("vbps", 1.0), ("vbns", 0.7)):
        lines.append(f"v{line} {line} 0 dc {dc} ac {ac.get(line, 0)}")
    lines += model.replica_lines(model.replica_sources(netlist, top))
    lines += [".control", "ac lin 1 1k 1k", "print v(nrep)", ".endc", ".end"]
    out = ngspice(tmp_path, "replicas", "\n".join(lines) + "\n")
    value = re.search(r"^0\s+\S+\s+(\S+),\s*(\S+)", out, re.M) or \
        re.search(r"v\(nrep\) = (\S+),(\S+)", out)
    assert value, out
    return complex(float(value.group(1)), float(value.group(2)))


def test_half_weighting(tmp_path):
    # One stage's sources per half: fast 48/0.3 and 24/0.3 um (1.6 and 0.8 mS here), slow
    # 40/1 and 20/1 um (0.4 and 0.2 mS), the same in both halves
    gm_fast = 1e-5 * (48 / 0.3 + 24 / 0.3)
    gm_slow = 1e-5 * (40 + 20)
    half12 = replica_gain(tmp_path, {"vbp12": -1, "vbn12": 1})
    half34 = replica_gain(tmp_path, {"vbp34": -1, "vbn34": 1})
    both = replica_gain(tmp_path, {"vbp12": -1, "vbn12": 1, "vbp34": -1, "vbn34": 1})
    common = replica_gain(tmp_path, {"vbps": -1, "vbns": 1})
    print(f"gain per stage current: half 12 {half12.real / gm_fast:.4f}, half 34 "
          f"{half34.real / gm_fast:.4f}, both {both.real / gm_fast:.4f}, common line "
          f"{common.real / gm_slow:.4f}")
    assert half12.real / gm_fast == pytest.approx(0.5, rel=1e-6)
    assert half34.real / gm_fast == pytest.approx(0.5, rel=1e-6)
    assert both.real / gm_fast == pytest.approx(1.0, rel=1e-6)
    assert common.real / gm_slow == pytest.approx(1.0, rel=1e-6)

    # A half's NMOS line alone: half of that device's own current
    n12 = replica_gain(tmp_path, {"vbn12": 1})
    assert n12.real == pytest.approx(0.5 * 1e-5 * 24 / 0.3, rel=1e-6)


# ---------------------------------------------------------------- grouping of device noise

@pytest.mark.parametrize("path, group", [
    (["xbias", "xmn1a", "msky130_fd_pr__nfet_01v8"], "bias"),
    (["xint", "xml1", "msky130_fd_pr__pfet_01v8"], "integrator"),
    (["xv2i", "xmp1f", "msky130_fd_pr__pfet_01v8"], "v2i_fast_core"),
    (["xv2i", "xmp1s", "msky130_fd_pr__pfet_01v8"], "v2i_slow_core"),
    (["xv2i", "xmp12", "msky130_fd_pr__pfet_01v8"], "half_bias"),
    (["xv2i", "xmn12", "msky130_fd_pr__nfet_01v8"], "half_bias"),
    (["xv2i", "xmn1f", "msky130_fd_pr__nfet_01v8"], "v2i_fast_core"),
    (["xv2i", "xmd1mf", "msky130_fd_pr__nfet_01v8"], "v2i_fast_core"),
    (["xv2i", "xmcs", "msky130_fd_pr__pfet_01v8"], "v2i_slow_core"),
    (["xv2i", "xmcsl", "msky130_fd_pr__pfet_01v8"], "slow_filter"),
    (["xv2i", "xmt34", "msky130_fd_pr__nfet_01v8"], "half_bias"),
    (["xv2i", "xma34", "msky130_fd_pr__nfet_01v8"], "trim"),
    (["xv2i", "xrn2fa", "x0", "rbody"], "v2i_fast_core"),
    (["xv2i", "xrsp", "x0", "rbody"], "slow_filter"),
    (["xrep12p0", "msky130_fd_pr__pfet_01v8"], "replica"),
])
def test_tuning_groups(path, group):
    assert nc.group_of(path, model.TUNING_GROUPS) == group


def test_every_v2i_device_grouped():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "spice", "v2i.sp")) as f:
        names = [ln.split()[0] for ln in f if ln.startswith("x")]
    assert len(names) > 50
    for name in names:
        assert nc.group_of(["xv2i", name, "m"], model.TUNING_GROUPS) in model.TUNING_COUNTED


@pytest.mark.parametrize("path", [["xslow", "xr1", "x0", "rbody"], ["xv2i", "xrslow", "x0"],
                                  ["xv2i"], ["rl"]])
def test_device_in_no_group_fails(path):
    with pytest.raises(ValueError, match="no group"):
        nc.group_of(path, model.TUNING_GROUPS)


def test_element_names_give_instance_paths():
    assert nc.instance_path("m.xbias.xmn1a.msky130_fd_pr__nfet_01v8") == \
        ["xbias", "xmn1a", "msky130_fd_pr__nfet_01v8"]
    assert nc.instance_path("r.xv2i.xrn.x0.rbody") == ["xv2i", "xrn", "x0", "rbody"]
    assert nc.instance_path("rl") == ["rl"]


def test_grouped_noise_known_answer(tmp_path):
    # 1 kohm in xa and 3 kohm in xb, in parallel on out: 4kT/R each into 750 ohm
    text = """* two resistors in two subcircuits
.subckt rone a b
r1 a b 1k
.ends
.subckt rthree a b
r1 a b 3k
.ends
iin 0 out dc 0 ac 1
xa out 0 rone
xb out 0 rthree
.control
noise v(out) iin dec 5 1k 1meg 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""
    ngspice(tmp_path, "resistors", text)
    vectors = nc.read_raw(str(tmp_path / "noise.raw"))
    groups = nc.grouped_noise(vectors, {"xa": "first", "xb": "second"})
    kt4 = 4 * BOLTZMANN * 300.15
    print({g: float(v[0]) for g, v in groups.items()})
    assert set(groups) == {"first", "second"}
    assert groups["first"] == pytest.approx(np.full(16, kt4 / 1e3 * 750 ** 2), rel=1e-3)
    assert groups["second"] == pytest.approx(np.full(16, kt4 / 3e3 * 750 ** 2), rel=1e-3)
    with pytest.raises(ValueError, match="no group"):
        nc.grouped_noise(vectors, {"xa": "first"})


def test_device_noise_must_add_up():
    f = np.array([1e3, 1e4])
    vectors = {"frequency": f, "onoise_spectrum": np.array([2.0, 2.0]),
               "onoise.m.x1.mn": np.array([1.0, 1.0]), "onoise.m.x1.mn.id": np.array([1.0, 1.0]),
               "onoise_r1": np.array([1.0, 1.0]), "onoise_r1_thermal": np.array([1.0, 1.0])}
    with pytest.raises(ValueError, match="do not add up"):
        nc.device_noise(vectors)
    vectors["onoise_spectrum"] = np.sqrt(np.array([2.0, 2.0]))
    assert set(nc.device_noise(vectors)) == {"m.x1.mn", "r1"}
    del vectors["onoise.m.x1.mn"], vectors["onoise.m.x1.mn.id"], vectors["onoise_r1"], \
        vectors["onoise_r1_thermal"]
    with pytest.raises(ValueError, match="no device contributions"):
        nc.device_noise(vectors)


def test_raw_file_garbled_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\t"
                    "frequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t1e-9\n"
                    " 1\t1e4\n")
    with pytest.raises(ValueError, match="3 values"):
        nc.read_raw(str(path))
    with pytest.raises(ValueError, match="cannot read"):
        nc.read_raw(str(tmp_path / "absent.raw"))


# ---------------------------------------------------------------- divider output stage

DIV = os.path.join(ROOT, "spice", "div.sp")


def kit_cells():
    """The kit's inverters as the cells file carries them (their ports decide what drives)."""
    return """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_2
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__xor2_1
.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__xnor2_1
"""


def div_netlist(text=None):
    return nc.read_subckts((text if text is not None else text_of(DIV)) + "\n" + kit_cells())


def test_divider_stage_from_its_netlist():
    stage = nc.output_stage(div_netlist(), "div", "fb")
    names = sorted(d.name for d in stage.devices)
    print("div output stage:", names, "pair", stage.pair, "bias", [b.name for b in stage.bias])
    assert stage.pair == ["rp", "rn"]
    assert [b.name for b in stage.bias] == ["xbias"]
    assert stage.first_cell_output == "ob"
    assert {"xmot", "xmo1", "xmo2", "xmd1", "xmd2", "xmu", "xmc", "xmn3", "xmdn", "xmoe",
            "xoi1", "xoi2"} <= set(names)
    assert not any(n.startswith(("xrs", "xfs", "xam")) for n in names)

    # Its copy carries div's own sizes, the pair driven about the latch's H level
    lines, switching, pair = model.div_stage_lines(div_netlist(), 1.8)
    assert switching == "dv_ob" and pair == ["rp", "rn"]
    want = [ln.split(" $")[0].split() for ln in text_of(DIV).splitlines()
            if ln.startswith("xmo1 ")][0]
    copied = [ln.split() for ln in lines if ln.startswith("xdiv_xmo1 ")][0]
    assert copied[5:] == want[5:]
    assert "iib dv_ib 0 1e-05" in lines


def test_divider_stage_without_its_pair_fails():
    text = "\n".join(ln for ln in text_of(DIV).splitlines() if not ln.startswith("xmo2 "))
    with pytest.raises(nc.NetlistError, match="0 differential input pairs"):
        nc.output_stage(div_netlist(text), "div", "fb")


# ---------------------------------------------------------------- parameter file

def test_parameter_file_carries_the_sources(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "tests"))
    from test_blockfit import block_figures
    p = block_figures()
    p["ring_groups"] = [("ring_devices", 40.0, 4e7), ("bias", 1.2e4, 5.8e9)]
    p["ring_sphi_a"], p["ring_sphi_b"] = 12040.0, 5.84e9
    text = model.format_params(p, "tt", 1.8, 27.0, False)
    rows = dict(ln.split(None, 1) for ln in text.splitlines() if ln and not ln.startswith("#"))
    assert rows["ring_sphi_a_ring_devices"] == "40" and rows["ring_sphi_b_bias"] == "5.8e+09"
    assert [k for k in rows if k.startswith("ring_sphi_")] == [
        "ring_sphi_a", "ring_sphi_b", "ring_sphi_a_ring_devices", "ring_sphi_b_ring_devices",
        "ring_sphi_a_bias", "ring_sphi_b_bias"]

    # The sources alone, without the noise keys, are refused
    for key in model.NOISE_KEYS:
        del p[key]
    with pytest.raises(KeyError):
        model.format_params(p, "tt", 1.8, 27.0, False)
