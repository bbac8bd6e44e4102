"""Tests of the model bench's pump and filter decks on stand-in blocks."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
ICP = 250e-6
R_COMMON = 1e3          # noise common to both sides: 4kT / 1 kOhm
R_OWN = 1e5             # noise of one side alone: a hundred times less power
R_FILTER, C1, C2 = 6.9e3, 49e-12, 0.45e-12
C_PUMP = 0.05e-12        # the pump's capacitance on vctrl


def stand_ins(common, own_side, c_pump=0.0):
    """bias, cp and lpf of ideal parts. The cp's up and dn currents both carry the noise current
    of R_COMMON; the side own_side ('up' or 'dn') also carries that of R_OWN."""
    gain = {"up": "1" if own_side == "up" else "0", "dn": "1" if own_side == "dn" else "0"}
    lines = [
        # the bench's kit diode loads on unused bias outputs
        ".subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0",
        "r d s 1meg",
        ".ends",
        ".subckt bias vdd vss en ib_cp ib_v2i ib_div ib_gil ib_int",
        *(f"r{k} {k} vss 1meg" for k in ("ib_cp", "ib_v2i", "ib_div", "ib_gil", "ib_int")),
        ".ends bias",
        ".subckt cp vdd vss en ib up upb dn dnb vctrl lock",
        # Icp while a side's input is high
        f"bup vdd vctrl i = {ICP} * (v(up) > 0.9)",
        f"bdn vctrl vss i = {ICP} * (v(dn) > 0.9)",
        # noise currents, each from a resistor into a zero-volt ammeter
        f"rc nc vss {R_COMMON}", "vc nc vss 0",
        f"ro no vss {R_OWN}", "vo no vss 0",
        # the common noise raises Iup and Idn alike; the own noise reaches one side only
        f"fcu vdd vctrl vc {1 if common else 0}", f"fcd vctrl vss vc {1 if common else 0}",
        f"fou vdd vctrl vo {gain['up']}", f"fod vctrl vss vo {gain['dn']}",
        *([f"cp vctrl vss {c_pump}"] if c_pump else []),
        ".ends cp",
        ".subckt lpf vdd vss preset preset_top preset_bottom vctrl",
        f"r1 vctrl vc1 {R_FILTER}", f"c1 vc1 vss {C1}", f"c2 vctrl vss {C2}",
        ".ends lpf"]
    return "\n".join(lines) + "\n"


def measure(tmp_path, common, own_side):
    path = tmp_path / "stand_ins.sp"
    path.write_text(stand_ins(common, own_side))
    includes = [f".include {path}"]
    print(f"pump noise: common {common}, own noise on {own_side}", flush=True)
    return model.pump_figures(includes, str(tmp_path), 1.8, 0.9)


@pytest.mark.parametrize("side", ["up", "dn"])
def test_common_noise_cancels(tmp_path, side):
    out = measure(tmp_path, True, side)
    own = 4 * BOLTZMANN * KELVIN / R_OWN
    # only the own side's noise is left, at every frequency of the table: the common one, a
    # hundred times larger, cancels
    assert out["cp_noise_table_a2_hz"] == pytest.approx(own, rel=0.02, abs=0)
    assert len(out["cp_noise_f_hz"]) == len(out["cp_noise_table_a2_hz"]) > 10


def test_currents_and_sides(tmp_path):
    out = measure(tmp_path, False, "up")
    assert out["icp_up_a"] == pytest.approx([ICP] * len(out["icp_up_a"]), rel=1e-6)
    assert out["icp_dn_a"] == pytest.approx([ICP] * len(out["icp_dn_a"]), rel=1e-6)
    assert out["cp_noise_table_a2_hz"] == pytest.approx(4 * BOLTZMANN * KELVIN / R_OWN, rel=0.02,
                                                         abs=0)


def test_missing_noise_fails(tmp_path):
    # with no noise at all the table is empty of noise: the measurement fails, never reads zero
    path = tmp_path / "stand_ins.sp"
    path.write_text(stand_ins(True, "up").replace(f"rc nc vss {R_COMMON}", "")
                    .replace(f"ro no vss {R_OWN}", ""))
    with pytest.raises((RuntimeError, ValueError)):
        model.pump_figures([f".include {path}"], str(tmp_path), 1.8, 0.9)


def test_filter_counts_the_pump_on_vctrl(tmp_path):
    path = tmp_path / "stand_ins.sp"
    path.write_text(stand_ins(False, "up", C_PUMP))
    print("filter: R, C1 and C2 with the pump's capacitance on vctrl", flush=True)
    out = model.lpf_figures([f".include {path}"], str(tmp_path), 1.8)
    assert out["r_ohm"] == pytest.approx(R_FILTER, rel=0.01)
    assert out["c1_f"] == pytest.approx(C1, rel=0.01)
    assert out["c2_f"] == pytest.approx(C2 + C_PUMP, rel=0.01)


# ---------------------------------------------------------------- pump charge table deck

def pwl_points(line):
    values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_linearity_deck_steps_the_error_once_a_cycle(tmp_path):
    includes = [f".include {tmp_path / 'stand_ins.sp'}"]
    (tmp_path / "stand_ins.sp").write_text(stand_ins(False, "up"))
    errors = (-8e-12, -4e-12, 0.0, 4e-12, 8e-12)
    lines, starts = model.linearity_deck(includes, 1.8, 0.9, errors, settle=3)
    fb = pwl_points(next(x for x in lines if x.startswith("vf ")))
    rises = [t for (t, v), (_, v_next) in zip(fb, fb[1:]) if v == 0 and v_next == 1.8]
    expected = [errors[0]] * 3 + list(errors)
    assert len(rises) == len(expected)
    for k, (t, e) in enumerate(zip(rises, expected)):
        assert t == pytest.approx(model.T_EDGE0 + k * 10e-9 + e, abs=1e-14)

    # each window holds its own cycle's reference edge, 2 ns in
    assert len(starts) == len(errors)
    for k, a in enumerate(starts):
        assert a + 2e-9 == pytest.approx(model.T_EDGE0 + (3 + k) * 10e-9)

    # the loop bench's own setting and the settling run's step
    assert ".options " + model.ld.TRAN_OPTIONS in lines
    tran = next(x for x in lines if x.startswith(".tran"))
    assert float(tran.split()[1]) == pytest.approx(25e-12)
    assert float(tran.split()[2]) > starts[-1] + 10e-9


def test_linearity_table_has_21_points_4_ps_apart():
    e = model.LINEARITY_ERRORS
    assert len(e) == 21
    assert e[0] == pytest.approx(-40e-12) and e[-1] == pytest.approx(40e-12)
    assert all(b - a == pytest.approx(4e-12) for a, b in zip(e, e[1:]))
