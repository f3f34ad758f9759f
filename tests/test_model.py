import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402
import pukora_model as model  # noqa: E402


def parameters(**changes):
    # a read current of 60 uA once RWL is above 0.9 V, none below; RWL steps up at 0
    p = {"corner": "tt_1v80_27c", "vdd": 1.8, "v_trip_v": 0.8, "i_keeper_ua": 5.0, "c_rbl_ff": 20.0,
         "c_rblr_ff": 40.0, "replica_cells": 2,
         "t_en_ns": 0.4, "t_wl_ns": 0.3, "t_sense_ns": 0.2, "t_wlr_ns": 0.35, "t_det_ns": 0.25,
         "t_and_ns": 0.15, "t_sae_lumped_ns": 1.6, "t_out_ns": 0.5, "i_vdd_sleep_na": 2.0,
         "i_read_ua": [55.0, 60.0, 65.0], "i_leak_ua": [0.001, 0.002, 0.003],
         "i_cell_sleep_na": [0.01, 0.02, 0.03],
         "rbl_v": [0.0, 0.9, 1.8], "rwl_v": [0.0, 0.9, 1.8],
         "i_read_map_ua": [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [60.0, 60.0, 60.0]],
         "i_leak_curve_ua": [0.002] * 3, "i_keeper_curve_ua": [5.0] * 3,
         "rwl_rise_ns": [-0.6, -0.001, 0.0, 2.0], "rwl_rise_v": [0.0, 0.0, 1.8, 1.8],
         "rwlr_rise_ns": [-0.6, -0.001, 0.0, 2.0], "rwlr_rise_v": [0.0, 0.0, 1.8, 1.8]}
    p.update(changes)
    return p


# 20 fF over 1 V at 60 - 5 + 15 * 0.002 uA
T_BL = 20.0 / 55.03
# 40 fF over 1 V at 2 * 60 - 5 + 14 * 0.002 uA
T_RBLR = 40.0 / 115.028


# equations

def test_interpolation_holds_the_ends():
    assert model.interpolate([0.0, 1.0], [2.0, 4.0], 0.25) == pytest.approx(2.5)
    assert model.interpolate([0.0, 1.0], [2.0, 4.0], -1.0) == 2.0
    assert model.interpolate([0.0, 1.0], [2.0, 4.0], 3.0) == 4.0
    assert model.bilinear([0.0, 1.0], [0.0, 1.0], [[0.0, 1.0], [2.0, 3.0]], 0.5, 0.5) == pytest.approx(1.5)


def test_bitline_time_is_charge_over_net_current_with_the_leakage_adding():
    assert model.bitline(parameters()).time_ns(1.0) == pytest.approx(T_BL, abs=0.003)


def test_keeper_slows_the_bitline_and_read_current_and_leakage_speed_it():
    base = model.bitline(parameters()).time_ns(1.0)
    assert model.bitline(parameters(i_keeper_curve_ua=[20.0] * 3)).time_ns(1.0) > base
    assert model.bitline(parameters(i_leak_curve_ua=[2.0] * 3)).time_ns(1.0) < base
    assert model.bitline(parameters()).time_ns(2.0) < base


def test_read_current_falling_with_the_bitline_slows_the_discharge():
    # 60 uA at vdd falling to 30 uA at 0.9 V: 1/I averaged over the swing, not 1/I at mid-swing
    p = parameters(i_read_map_ua=[[0.0] * 3, [0.0] * 3, [0.0, 30.0, 60.0]], i_keeper_curve_ua=[0.0] * 3,
                   i_leak_curve_ua=[0.0] * 3)
    # I(V) = 60 - 30 (1.8 - V) / 0.9, so t = 20 * 0.9 / 30 * ln(60 / I(0.8)) with I(0.8) = 26.67 uA
    expected = 20.0 * 0.9 / 30.0 * math.log(60.0 / (60.0 - 30.0 / 0.9))
    assert model.bitline(p).time_ns(1.0) == pytest.approx(expected, rel=0.01)
    assert expected > 20.0 / (60.0 - 30.0 * 0.5 / 0.9)


def test_a_rising_wordline_delays_the_discharge():
    # RWL ramps from 0 at -0.2 ns to 1.8 V at 0.2 ns; the cell conducts only above 0.9 V, from 0 ns
    ramp = parameters(rwl_rise_ns=[-0.6, -0.2, 0.2, 2.0], rwl_rise_v=[0.0, 0.0, 1.8, 1.8])
    step = model.bitline(parameters()).time_ns(1.0)
    assert model.bitline(ramp).time_ns(1.0) > step + 0.05


def test_bitline_that_never_discharges_is_infinite():
    p = parameters(i_keeper_curve_ua=[70.0] * 3)
    assert model.bitline(p).time_ns(1.0) == math.inf
    assert model.bitline(p).scale_needed(10.0) <= 1.5


def test_replica_time_counts_its_cells_and_its_own_load():
    assert model.replica(parameters()).time_ns(1.0) == pytest.approx(T_RBLR, abs=0.003)
    assert model.replica(parameters(replica_cells=4)).time_ns(1.0) < T_RBLR / 1.9


def test_scale_needed_inverts_the_discharge_time():
    line = model.bitline(parameters())
    needed = line.scale_needed(0.5)
    assert line.time_ns(needed) == pytest.approx(0.5, rel=0.01)
    assert model.bitline(parameters()).scale_needed(0.9) < needed
    assert line.scale_needed(1e-4) == math.inf


def test_spreads_as_fractions_of_the_read_current():
    assert model.bit_spread(parameters()) == pytest.approx(math.sqrt(25.0 + 15e-6) / 60.0, rel=1e-9)
    # sigma(k I_read) = sqrt(k) sigma(I_read), over k mean(I_read)
    assert model.replica_spread(parameters()) == pytest.approx(math.sqrt(2) * 5.0 / 120.0, rel=1e-9)


def test_trip_slope_uses_the_net_current_at_the_trip():
    assert model.trip_slope_v_per_ns(parameters(), 20.0, 1) == pytest.approx(55.03 / 20.0, rel=1e-9)
    assert model.trip_slope_v_per_ns(parameters(), 40.0, 2) == pytest.approx(115.028 / 40.0, rel=1e-9)


def test_sae_path_is_the_replica_with_its_wordline_detector_and_gate():
    terms = model.access_terms(parameters())
    assert terms["t_sae_ns"] == pytest.approx(0.4 + 0.35 + T_RBLR + 0.25 + 0.15, abs=0.003)
    assert terms["bitline_path_ns"] == pytest.approx(0.4 + 0.3 + T_BL + 0.2, abs=0.003)


def test_access_takes_the_sae_path_when_it_is_later():
    p = parameters(t_and_ns=3.0)
    assert model.access_ns(p) == pytest.approx(0.4 + 0.35 + T_RBLR + 0.25 + 3.0 + 0.5, abs=0.003)


def test_access_takes_the_bitline_path_when_it_is_later():
    p = parameters(t_sense_ns=3.0)
    assert model.access_ns(p) == pytest.approx(0.4 + 0.3 + T_BL + 3.0 + 0.5, abs=0.003)


def test_read_margin_against_the_deadline():
    # budget 8 - 0.5 - 0.9 = 6.6 ns: the scale that gives 20 / 6.6 uA of net current
    needed = (20.0 / 6.6 + 5.0 - 0.03) / 60.0
    expected = (1 - needed) / (math.sqrt(25.0 + 15e-6) / 60.0)
    assert model.read_margin_sigma(parameters()) == pytest.approx(expected, rel=0.01)


def test_read_margin_shrinks_with_a_later_sense_and_a_stronger_keeper():
    base = model.read_margin_sigma(parameters())
    assert model.read_margin_sigma(parameters(t_sense_ns=5.0)) < base
    assert model.read_margin_sigma(parameters(i_keeper_curve_ua=[40.0] * 3)) < base


def test_hold_margin_in_sigma():
    # allowed 5 + 20 / 26.04 uA against 16 * 0.002, spread 4 * 0.001
    expected = (5.0 + 20.0 / 26.04 - 0.032) / 0.004
    assert model.hold_margin_sigma(parameters()) == pytest.approx(expected, rel=1e-9)


def slow_cells(**changes):
    # 10 uA of read current with a 2 uA spread on 4 fF: the bits miss the deadline now and then
    p = parameters(i_read_ua=[8.0, 10.0, 12.0], c_rbl_ff=4.0, c_rblr_ff=4.0,
                   i_read_map_ua=[[0.0] * 3, [0.0] * 3, [10.0] * 3], i_keeper_curve_ua=[9.0] * 3,
                   i_keeper_ua=9.0)
    p.update(changes)
    return p


def test_word_error_combines_sixteen_bits_when_sae_is_in_time():
    p = slow_cells()
    bit = model.upper_tail(model.read_margin_sigma(p)) + model.upper_tail(model.hold_margin_sigma(p))
    assert 1e-6 < bit < 0.5
    assert model.word_error_probability(p) == pytest.approx(1 - (1 - bit) ** 16, rel=1e-6)


def test_a_late_sae_fails_every_word_and_a_late_bit_alone_does_not():
    assert model.word_error_probability(parameters(t_and_ns=8.0)) == pytest.approx(1.0)
    # every bit after sae, all settled well before the deadline
    late = parameters(t_sense_ns=2.0)
    assert model.late_bit_probability(late) == pytest.approx(1.0, rel=1e-6)
    assert model.word_error_probability(late) < 1e-12


def test_late_bits_follow_the_order_of_sae_and_the_bitline():
    early_sae = model.late_bit_probability(parameters(t_and_ns=0.0, t_det_ns=0.0, t_sense_ns=0.4))
    late_sae = model.late_bit_probability(parameters(t_and_ns=0.5, t_det_ns=0.5, t_sense_ns=0.0))
    assert early_sae > 0.5 > 1e-6 > late_sae


def test_a_read_current_under_the_keeper_puts_the_tail_out_of_reach():
    # with a 10 uA spread, a bit short of the 5 uA keeper is a 5.5 sigma draw, far more than 1e-9 a word
    assert model.access_tail_ns(parameters(i_read_ua=[50.0, 60.0, 70.0])) == math.inf


def test_access_tail_lies_beyond_the_access_and_grows_with_the_spread():
    p = parameters()
    tail = model.access_tail_ns(p)
    assert model.access_ns(p) < tail < 8.0
    wide = model.access_tail_ns(parameters(i_read_ua=[53.0, 60.0, 67.0]))
    assert wide > tail


def test_access_tail_is_where_the_missed_share_is_one_in_a_billion():
    p = parameters()
    tail = model.access_tail_ns(p)
    line, rep = model.bitline(p), model.replica(p)
    settle = tail - p["t_out_ns"]
    missed = 1 - ((1 - model.slow_probability(rep, settle - model.sae_offset_ns(p), model.replica_spread(p)))
                  * (1 - model.slow_probability(line, settle - model.bitline_offset_ns(p), model.bit_spread(p))) ** 16)
    assert missed == pytest.approx(1e-9, rel=0.05)


def shut(**changes):
    """The replica never fired: the lumped deck gave no sae, and nothing measured after it."""
    p = parameters(t_sae_lumped_ns=math.inf, **changes)
    for name in ("t_wlr_ns", "t_and_ns", "t_out_ns", "rwlr_rise_ns", "rwlr_rise_v"):
        del p[name]
    return p


def test_a_replica_that_never_fires_fails_every_word():
    p = shut()
    f = model.figures(p)
    assert f["word_error_probability"] == 1.0 and f["late_bit_probability"] == 1.0
    assert f["model_access_ns"] == math.inf and f["access_tail_ns"] == math.inf
    assert f["model_t_sae_ns"] == math.inf and f["read_margin_sigma"] == -math.inf
    assert f["model_t_bl_ns"] == pytest.approx(T_BL, rel=0.01)
    assert f["model_standby_na"] == pytest.approx(256 * 0.02 + 2.0, rel=1e-9)
    assert "inf" in model.summary(p, f)


def test_upper_tail_known_values():
    assert model.upper_tail(0.0) == pytest.approx(0.5)
    assert model.upper_tail(3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert model.upper_tail(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_standby_is_256_cells_and_the_vdd_leakage():
    assert model.standby_na(parameters()) == pytest.approx(256 * 0.02 + 2.0, rel=1e-9)


# parameter file

def write(tmp_path, content):
    path = tmp_path / "parameters.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_load_reads_a_whole_file(tmp_path):
    loaded = model.load(write(tmp_path, parameters()))
    assert loaded["c_rbl_ff"] == 20.0 and loaded["i_read_ua"] == [55.0, 60.0, 65.0]
    assert loaded["replica_cells"] == 2 and loaded["i_read_map_ua"][2] == [60.0] * 3


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model.ParameterError, match="missing"):
        model.load(tmp_path / "none.json")


def test_load_fails_on_garbled_text(tmp_path):
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(write(tmp_path, "{c_rbl_ff: twenty"))


@pytest.mark.parametrize("name", ["t_sae_lumped_ns", "c_rbl_ff", "c_rblr_ff", "t_wlr_ns", "t_det_ns", "t_and_ns",
                                  "i_vdd_sleep_na", "replica_cells", "rwlr_rise_ns", "i_keeper_curve_ua",
                                  "i_read_map_ua"])
def test_load_fails_on_a_missing_entry(tmp_path, name):
    p = parameters()
    del p[name]
    with pytest.raises(model.ParameterError, match=name):
        model.load(write(tmp_path, p))


def test_load_fails_on_a_value_that_is_not_a_number(tmp_path):
    with pytest.raises(model.ParameterError, match="v_trip_v"):
        model.load(write(tmp_path, parameters(v_trip_v="0.8 V")))


def test_load_takes_an_infinite_sae_without_what_follows_it(tmp_path):
    path = write(tmp_path, json.dumps(shut()))
    assert "Infinity" in path.read_text()
    loaded = model.load(path)
    assert not model.replica_fired(loaded) and "t_out_ns" not in loaded
    assert model.word_error_probability(loaded) == 1.0
    assert model.replica_fired(model.load(write(tmp_path, parameters())))


@pytest.mark.parametrize("value", [math.nan, -math.inf, 0.0, -1.0, "inf", None, True])
def test_load_fails_on_a_garbled_sae(tmp_path, value):
    with pytest.raises(model.ParameterError, match="t_sae_lumped_ns"):
        model.load(write(tmp_path, json.dumps(parameters(t_sae_lumped_ns=value))))


@pytest.mark.parametrize("name", ["t_en_ns", "t_det_ns", "rwl_rise_v", "i_vdd_sleep_na"])
def test_load_still_fails_on_a_missing_entry_when_sae_is_infinite(tmp_path, name):
    p = shut()
    del p[name]
    with pytest.raises(model.ParameterError, match=name):
        model.load(write(tmp_path, json.dumps(p)))


@pytest.mark.parametrize("count", [0, 16, 2.5, True])
def test_load_fails_on_a_replica_count_out_of_range(tmp_path, count):
    with pytest.raises(model.ParameterError, match="replica_cells"):
        model.load(write(tmp_path, parameters(replica_cells=count)))


def test_load_fails_on_a_grid_that_does_not_rise(tmp_path):
    with pytest.raises(model.ParameterError, match="rbl_v"):
        model.load(write(tmp_path, parameters(rbl_v=[0.0, 0.9, 0.9])))


def test_load_fails_on_a_curve_off_its_grid(tmp_path):
    with pytest.raises(model.ParameterError, match="rwl_rise_v"):
        model.load(write(tmp_path, parameters(rwl_rise_v=[0.0, 1.8, 1.8])))
    with pytest.raises(model.ParameterError, match="i_read_map_ua"):
        model.load(write(tmp_path, parameters(i_read_map_ua=[[0.0] * 3, [60.0] * 3])))


@pytest.mark.parametrize("name", ["i_read_ua", "i_leak_ua", "i_cell_sleep_na"])
def test_load_fails_when_a_spread_is_zero(tmp_path, name):
    with pytest.raises(model.ParameterError, match="no spread"):
        model.load(write(tmp_path, parameters(**{name: [1.0, 1.0, 1.0]})))


def test_load_fails_on_a_single_sample(tmp_path):
    with pytest.raises(model.ParameterError, match="at least two"):
        model.load(write(tmp_path, parameters(i_read_ua=[60.0])))


def test_command_line_says_the_figures_are_the_models(tmp_path, capsys):
    model.main(["pukora_model.py", str(write(tmp_path, parameters(t_and_ns=3.0)))])
    printed = capsys.readouterr().out
    assert "Python model" in printed and "late-bit probability" in printed
    access = float(printed.split("access time")[1].split()[0])
    assert access == pytest.approx(0.4 + 0.35 + T_RBLR + 0.25 + 3.0 + 0.5, abs=0.004)


def test_command_line_stops_on_a_garbled_file(tmp_path):
    with pytest.raises(SystemExit, match="not JSON"):
        model.main(["pukora_model.py", str(write(tmp_path, "[1, 2"))])


# the bench's readings

def table(columns):
    return {name: list(values) for name, values in columns.items()}


def test_readpath_trip_and_keeper_at_mid_swing():
    sweep = [0.0, 0.5, 1.0, 1.5, 1.8]
    sout = [1.8, 1.8, 0.0, 0.0, 0.0]
    keeper = [0.0, 0.0, 10e-6, 4e-6, 0.0]
    v_trip, v_mid, i_keeper = bench.readpath_parameters(
        table({"v-sweep": sweep, "v(sout)": sout, "i(vrbl)": keeper}), 1.8)
    # sout passes 0.9 V half way from 0.5 to 1.0 V; mid-swing (1.8 + 0.75) / 2 = 1.275 V
    assert v_trip == pytest.approx(0.75)
    assert v_mid == pytest.approx(1.275)
    assert i_keeper == pytest.approx(10 - 6 * 0.275 / 0.5, rel=1e-9)


def test_readpath_fails_when_the_keeper_sinks_current():
    with pytest.raises(bench.BenchError, match="keeper"):
        bench.readpath_parameters(table({"v-sweep": [0.0, 1.0, 1.8], "v(sout)": [1.8, 0.0, 0.0],
                                         "i(vrbl)": [0.0, -1e-6, -1e-6]}), 1.8)


def test_readpath_fails_without_a_single_trip():
    with pytest.raises(bench.BenchError, match="passes half supply 0 times"):
        bench.readpath_parameters(table({"v-sweep": [0.0, 1.8], "v(sout)": [1.8, 1.8],
                                         "i(vrbl)": [0.0, 0.0]}), 1.8)


AC_LOG = """Index   frequency       c_rbl
--------------------------------------------------------------------------------
0\t2.0000000e+08\t1.7139138e-14\t
1\t6.0000000e+08\t1.7134167e-14\t
2\t1.0000000e+09\t1.7123580e-14\t
"""


def test_ac_capacitance_reads_the_last_frequency():
    assert bench.ac_capacitance(AC_LOG) == pytest.approx(17.12358)


def test_ac_capacitance_fails_when_it_moves_with_frequency():
    with pytest.raises(bench.BenchError, match="not a capacitance"):
        bench.ac_capacitance(AC_LOG.replace("1.7123580e-14", "2.5e-14"))


def test_ac_capacitance_fails_when_a_line_is_missing():
    with pytest.raises(bench.BenchError, match="found 2"):
        bench.ac_capacitance("\n".join(AC_LOG.splitlines()[:-1]))


def test_sense_delay_from_the_trip_to_sout():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    rbl = [1.8, 1.8, 0.0, 0.0]
    sout = [0.0, 0.0, 0.0, 1.8]
    # rbl passes 0.9 V at 1.5 ns, sout passes 0.9 V at 2.5 ns
    assert bench.sense_delay(table({"time": times, "v(rbl)": rbl, "v(sout)": sout}), 1.8, 0.9) \
        == pytest.approx(1.0)


def test_sense_delay_fails_when_sout_never_rises():
    with pytest.raises(measure.MeasureError, match="sout"):
        bench.sense_delay(table({"time": [0.0, 1e-9, 2e-9], "v(rbl)": [1.8, 0.0, 0.0],
                                 "v(sout)": [0.0, 0.0, 0.0]}), 1.8, 0.9)


NETLIST = """* extracted
.subckt column rbl rwl0 rwl1 wwl0 wwl1 vss
C0 rbl vss 2f
C1 rbl rwl0 1e-15
C2 rwl0 vss 0.5f
C3 rwl1 wwl1 1.5e-15
X0 rbl rwl0 rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt other rbl vss
C9 rbl vss 100f
.ends
"""


def test_wire_capacitance_sums_each_net_of_the_column_only():
    assert bench.wire_capacitance_ff(NETLIST, ["rbl"]) == pytest.approx(3.0)
    assert bench.wire_capacitance_ff(NETLIST, ["rwl0", "rwl1"]) == pytest.approx((1.5 + 1.5) / 2)


def test_wire_capacitance_fails_on_a_net_without_capacitance():
    with pytest.raises(bench.BenchError, match="wwl0"):
        bench.wire_capacitance_ff(NETLIST, ["wwl0"])


def test_wire_capacitance_fails_without_a_column():
    with pytest.raises(bench.BenchError, match="no column"):
        bench.wire_capacitance_ff(NETLIST.replace("column", "col"), ["rbl"])


def test_spice_numbers():
    assert bench.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert bench.spice_number("1e-15") == pytest.approx(1e-15)
    assert bench.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("2.5ff")


def edge_waveforms(delays):
    """Waveforms of three reads with each read's delays (en, wordline, replica wordline, det, olat, out)
    after its edge."""
    run = bench.read_bench(1.0)
    vdd = 1.8
    points = {"time": [], "v(clk)": [], "v(xdut.rd_en)": [], "v(xdut.rwl5)": [], "v(xdut.rwl10)": [],
              "v(xdut.rwlr)": [], "v(xdut.det)": [], "v(xdut.olat)": [], "v(dout0)": []}
    step = 0.01
    t = 0.0
    dout_level = 0.0
    while t < run.stop_ns:
        k = max(0, min(len(run.cycles) - 1, math.floor((t - run.start_ns) / 26.04)))
        since = t - run.edge(k)
        en, wordline, replica_line, detector, olat, out = delays[k]
        high = 0 <= since < 13.02
        row = run.cycles[k].addr
        points["time"].append(t * 1e-9)
        points["v(clk)"].append(vdd if high else 0.0)
        points["v(xdut.rd_en)"].append(vdd if high and since >= en else 0.0)
        for name in (5, 10):
            on = high and name == row and since >= en + wordline
            points[f"v(xdut.rwl{name})"].append(vdd if on else 0.0)
        points["v(xdut.rwlr)"].append(vdd if high and since >= en + replica_line else 0.0)
        points["v(xdut.det)"].append(vdd if high and since >= detector else 0.0)
        points["v(xdut.olat)"].append(vdd if high and since >= olat else 0.0)
        if since >= olat + out and since < 13.02:
            dout_level = vdd if run.array[row] & 1 else 0.0
        points["v(dout0)"].append(dout_level)
        t += step
    return table(points), run


def test_periphery_delays_take_the_worst_read_in_either_order():
    first = (0.4, 0.3, 0.35, 1.2, 1.4, 0.5)
    early, late = (0.6, 0.3, 0.35, 1.5, 1.9, 0.5), (0.4, 0.5, 0.45, 1.2, 1.5, 0.7)
    for delays in ([first, early, late], [first, late, early]):
        waveforms, run = edge_waveforms(delays)
        found = bench.periphery_delays(waveforms, run, 1.8)
        assert found["t_en_ns"] == pytest.approx(0.6, abs=0.02)
        assert found["t_wl_ns"] == pytest.approx(0.5, abs=0.02)
        assert found["t_wlr_ns"] == pytest.approx(0.45, abs=0.02)
        assert found["t_and_ns"] == pytest.approx(0.4, abs=0.02)
        assert found["t_sae_lumped_ns"] == pytest.approx(1.9, abs=0.02)
        assert found["t_out_ns"] == pytest.approx(0.7, abs=0.02)


def test_periphery_delays_fail_when_det_never_rises():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    waveforms["v(xdut.det)"] = [0.0] * len(waveforms["time"])
    with pytest.raises(measure.MeasureError, match="det"):
        bench.periphery_delays(waveforms, run, 1.8)


def test_wordline_rise_is_taken_around_its_half_supply_crossing():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    edge = run.edge(1)
    grid, wave = bench.wordline_rise(waveforms, "v(xdut.rwlr)", 1.8, edge - 1.0, edge + 13.0)
    assert grid[0] == pytest.approx(-bench.RISE_BEFORE_NS) and grid[-1] == pytest.approx(bench.RISE_AFTER_NS)
    assert wave[0] == 0.0 and wave[-1] == 1.8
    assert bench.wordline_rise(waveforms, "v(xdut.rwl10)", 1.8, edge - 1.0, edge + 13.0)[1][-1] == 1.8


def test_wordline_rise_fails_on_a_line_already_high():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    waveforms["v(xdut.rwlr)"] = [v + 0.5 for v in waveforms["v(xdut.rwlr)"]]
    with pytest.raises(bench.BenchError, match="already"):
        bench.wordline_rise(waveforms, "v(xdut.rwlr)", 1.8, run.edge(1) - 1.0, run.edge(1) + 13.0)


def test_a_read_without_olat_makes_sae_infinite_in_either_order():
    shut = (0.4, 0.3, 0.35, 1.2, 99.0, 0.5)
    opened = (0.5, 0.3, 0.35, 1.2, 1.4, 0.5)
    for delays in ([opened, shut, opened], [opened, opened, shut]):
        waveforms, run = edge_waveforms(delays)
        found = bench.periphery_delays(waveforms, run, 1.8)
        assert math.isinf(found["t_sae_lumped_ns"]) and found["t_sae_lumped_ns"] > 0
        assert found["t_en_ns"] == pytest.approx(0.5, abs=0.02)
        assert found["t_wl_ns"] == pytest.approx(0.3, abs=0.02)
        assert "t_out_ns" not in found and "t_wlr_ns" not in found


def test_a_replica_that_never_fires_gives_infinite_sae():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    for node in ("v(xdut.rwlr)", "v(xdut.det)", "v(xdut.olat)"):
        waveforms[node] = [0.0] * len(waveforms["time"])
    assert math.isinf(bench.periphery_delays(waveforms, run, 1.8)["t_sae_lumped_ns"])


def test_periphery_delays_fail_without_an_olat_column():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    del waveforms["v(xdut.olat)"]
    with pytest.raises(measure.MeasureError, match="olat"):
        bench.periphery_delays(waveforms, run, 1.8)


def test_periphery_delays_fail_when_rd_en_never_rises_on_a_shut_read():
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 99.0, 0.5)] * 3)
    waveforms["v(xdut.rd_en)"] = [0.0] * len(waveforms["time"])
    with pytest.raises(measure.MeasureError, match="rd_en"):
        bench.periphery_delays(waveforms, run, 1.8)


# replica and sweep readings

REPLICA = """* replica
.subckt replica rwlr pre_b sout vdda vddp vss
xcell0 vss rwlr wbl wblb rblr vdda vss replica_cell
xcell1 vss rwlr wbl wblb rblr vdda vss replica_cell
xcell2 vss rwlr wbl wblb rblr vdda vss replica_cell
xcell3 vss vss wbl wblb rblr vdda vss bitcell
xcap vss rblr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def test_replica_size_counts_the_cells_and_reads_the_load():
    assert bench.replica_size(REPLICA) == (3, 2.5, 1.2)


def test_replica_size_fails_without_a_load_or_a_replica():
    with pytest.raises(bench.BenchError, match="xcap"):
        bench.replica_size(REPLICA.replace("xcap", "xother"))
    with pytest.raises(bench.BenchError, match="no subcircuit replica"):
        bench.replica_size(REPLICA.replace("subckt replica ", "subckt other "))
    with pytest.raises(bench.BenchError, match="no w"):
        bench.replica_size(REPLICA.replace(" w=2.5", ""))


def test_net_capacitance_reads_one_named_capacitor():
    top = "xrep rwlr pre_b det vdda vddp vss replica\ncw_det det vss 12f\ncw_rd_en rd_en vss 8f\n"
    assert bench.net_capacitance_ff(top, "cw_det") == pytest.approx(12.0)
    with pytest.raises(bench.BenchError, match="cw_det"):
        bench.net_capacitance_ff("cw_rd_en rd_en vss 8f\n", "cw_det")


def gate_sweep(levels, rbl):
    columns = {"v-sweep": [], "v(rwl)": []}
    for i in range(bench.SAMPLES):
        columns[f"i(vr{i})"] = []
    for level in levels:
        for v in rbl:
            columns["v-sweep"].append(v)
            columns["v(rwl)"].append(level)
            for i in range(bench.SAMPLES):
                # the current grows with the wordline and the bitline; sample i carries i nA more
                columns[f"i(vr{i})"].append((10e-6 * level + 1e-6 * v) + i * 1e-9)
    return columns


def test_read_map_takes_the_mean_of_the_samples_at_each_wordline():
    sweep = gate_sweep([0.0, 0.9, 1.8], [0.0, 0.9, 1.8])
    blocks = bench.gate_blocks(sweep, 1.8)
    assert [level for level, _ in blocks] == [0.0, 0.9, 1.8]
    found = bench.read_map(sweep, blocks, [0.45, 1.8])
    mean_extra = 14.5e-3
    assert found[1][0] == pytest.approx(9.0 + 0.45 + mean_extra, rel=1e-9)
    assert found[2][1] == pytest.approx(18.0 + 1.8 + mean_extra, rel=1e-9)
    assert found[0][1] == pytest.approx(1.8 + mean_extra, rel=1e-9)


def test_gate_blocks_fail_on_a_sweep_short_of_the_supply():
    with pytest.raises(bench.BenchError, match="not 0 to 1.8"):
        bench.gate_blocks(gate_sweep([0.0, 0.9], [0.0, 1.8]), 1.8)
    with pytest.raises(bench.BenchError, match="block by block"):
        bench.gate_blocks(gate_sweep([0.9, 0.0, 1.8], [0.0, 1.8]), 1.8)


def test_keeper_curve_on_the_model_grid():
    readpath = {"v-sweep": [0.0, 1.0, 1.8], "i(vrbl)": [0.0, 10e-6, 0.0]}
    assert bench.keeper_curve(readpath, [0.5, 1.4, 1.8]) == pytest.approx([5.0, 5.0, 0.0])
    with pytest.raises(bench.BenchError, match="outside the sweep"):
        bench.keeper_curve(readpath, [2.0])


def test_rbl_grid_ends_on_the_supply():
    grid = bench.rbl_grid(1.62)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(1.62) and len(grid) == 163


# replica state in the model's own decks

@pytest.fixture
def deck_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")


WIRE = {"rbl": 1.0, "rwl": 1.0, "wwl": 1.0}


def replica_states(text):
    return [line for line in text.splitlines() if line.startswith((".ic", ".nodeset")) and "xrep" in line]


@pytest.mark.parametrize("drawn, node", [(True, "xcell3_q"), (False, "xcell3.q")])
def test_lumped_and_path_decks_set_every_replica_cell(deck_env, monkeypatch, drawn, node):
    monkeypatch.setattr(bench.stimulus, "cell_drawn", lambda name: drawn)
    run = bench.read_bench(1.0)
    for kind in ("lumped", "path"):
        states = replica_states(bench.timing_deck(kind, run, WIRE, "v(clk)"))
        assert len(states) == 16
        assert f".ic v(xdut.xrep.{node})=0 v(xdut.xrep.{node}b)={{vdd}}" in states


def test_sleep_deck_sets_the_replica_cells_on_the_retention_rail(deck_env, monkeypatch):
    monkeypatch.setattr(bench.stimulus, "cell_drawn", lambda name: True)
    states = replica_states(bench.sleep_deck(WIRE))
    assert len(states) == 16
    assert ".ic v(xdut.xrep.xcell15_q)=0 v(xdut.xrep.xcell15_qb)=1.05" in states


@pytest.mark.parametrize("drawn, node", [(True, "xrep.xcell0_q"), (False, "xrep.xcell0.q")])
def test_replica_capacitance_deck_names_the_cells_as_the_netlist_does(deck_env, monkeypatch, drawn, node):
    monkeypatch.setattr(bench.stimulus, "cell_drawn", lambda name: drawn)
    states = replica_states(bench.rblr_ac_deck(0.8))
    assert len(states) == 16 and states[0] == f".nodeset v({node})=0 v({node}b)={{vdd}}"


# figures out before the transistor read

PATH = {"access_ns": 2.0, "t_sout_ns": 1.0, "dout_edges_max": 1}


def test_agreement_is_the_error_of_the_model_against_the_read():
    found = bench.agreement({"model_access_ns": 2.2, "model_bitline_path_ns": 0.9}, PATH)
    assert found["access_error_pct"] == pytest.approx(10.0)
    assert found["bitline_error_pct"] == pytest.approx(10.0)
    assert found["path_t_sout_ns"] == 1.0 and found["path_access_ns"] == 2.0


def test_the_model_figures_come_first_and_then_the_agreement(capsys):
    bench.finish({"word_error_probability": 3e-14}, {"model_access_ns": 1.8, "model_bitline_path_ns": 1.2},
                 lambda: PATH)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "word_error_probability = 3e-14"
    assert "access_error_pct = 10" in lines and "bitline_error_pct = 20" in lines


def test_a_read_that_never_moves_dout_leaves_the_agreement_unprinted(capsys):
    waveforms, run = edge_waveforms([(0.4, 0.3, 0.35, 1.2, 1.4, 0.5)] * 3)
    for bit in range(16):
        waveforms[f"v(dout{bit})"] = [0.0] * len(waveforms["time"])

    def read():
        return measure.access(waveforms, run, 1.8)
    bench.finish({"word_error_probability": 1.0, "model_access_ns": math.inf},
                 {"model_access_ns": math.inf, "model_bitline_path_ns": 1.2}, read)
    captured = capsys.readouterr()
    assert captured.out == "word_error_probability = 1\n"
    assert "model_access_ns is inf" in captured.err
    assert "critical-path read not measured" in captured.err and "dout" in captured.err


def test_a_failed_simulation_of_the_read_ends_the_bench(capsys):
    def read():
        raise bench.BenchError("ngspice failed on path.sp (exit 1)")
    with pytest.raises(SystemExit) as stop:
        bench.finish({"word_error_probability": 3e-14}, {"model_access_ns": 1.8, "model_bitline_path_ns": 1.2},
                     read)
    assert "path.sp" in str(stop.value.code)
    assert capsys.readouterr().out == "word_error_probability = 3e-14\n"


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_report_keeps_values_that_are_not_finite_off_the_figures(capsys, value):
    bench.report({"access_tail_ns": value, "word_error_probability": 0.5})
    captured = capsys.readouterr()
    assert captured.out == "word_error_probability = 0.5\n"
    assert "access_tail_ns" in captured.err


# supply floor

sys.path.insert(0, str(ROOT / "model"))
import floor  # noqa: E402


def test_floor_runs_six_supplies_from_1v62_to_1v1():
    assert floor.SUPPLIES == (1.62, 1.5, 1.4, 1.3, 1.2, 1.1) and floor.PARALLEL <= 2
    assert floor.folder_name(1.2) == "vdd_1v20"


def test_floor_reads_the_figures_of_each_supply(tmp_path):
    run = tmp_path / "vdd_1v62" / "spec" / "model" / "ss_1v62_0c"
    run.mkdir(parents=True)
    (run / "parameters.json").write_text(json.dumps(parameters()))
    found, reason = floor.figures(tmp_path / "vdd_1v62")
    assert reason is None and found["word_error_probability"] < 1e-9
    row = floor.table([(1.62, found, None)]).splitlines()[-1]
    assert row.startswith("| 1.62 V | ") and f"{found['model_access_ns']:.3f} ns" in row


def test_floor_shows_a_failed_supply_with_its_reason(tmp_path):
    log = tmp_path / "vdd_1v10.log"
    log.write_text("row word_errors, not measured: at ss_1v62_0c, the command of bench model exited with 1: "
                   "model bench: the sense output passes half supply 0 times in the sweep; see x/command.log\n")
    found, reason = floor.figures(tmp_path / "vdd_1v10", log)
    assert found is None and reason == "the sense output passes half supply 0 times in the sweep"
    row = floor.table([(1.1, None, reason)]).splitlines()[-1]
    assert row.startswith("| 1.10 V | failed: the sense output") and "e-" not in row
    assert floor.figures(tmp_path / "vdd_1v20")[1] == f"0 parameter files under {tmp_path / 'vdd_1v20'}"


def test_floor_fails_a_supply_whose_replica_never_fired(tmp_path):
    run = tmp_path / "vdd_1v10" / "spec"
    run.mkdir(parents=True)
    (run / "parameters.json").write_text(json.dumps(shut()))
    found, reason = floor.figures(tmp_path / "vdd_1v10")
    assert found is None and "never opened" in reason


def test_floor_fails_a_garbled_parameter_file(tmp_path):
    run = tmp_path / "vdd_1v30"
    run.mkdir()
    (run / "parameters.json").write_text(json.dumps(parameters(t_en_ns="slow")))
    found, reason = floor.figures(run)
    assert found is None and "t_en_ns" in reason


# the replica's detector in its sense deck

DETECTOR = """.subckt replica rwlr pre_b sout vdda vddp vss
xcell0 vss rwlr wbl wblb rblr vdda vss replica_cell
xread rblr pre_b srep vddp vss readpath
xdet2 detb sout vddp vss inv wn=0.42 wp=0.84 l=0.4
xdet1 srep detb vddp vss inv wn=0.42 wp=0.84 l=0.4
xwrite vss vss wbl wblb vddp vss writedriver
.ends
"""


def test_detector_stages_run_from_the_read_path_to_sout_in_order():
    output, stages = bench.detector_stages(DETECTOR)
    assert output == "srep"
    assert stages == ["xdet1 srep detb vdd vss inv wn=0.42 wp=0.84 l=0.4",
                      "xdet2 detb sout vdd vss inv wn=0.42 wp=0.84 l=0.4"]


def test_detector_stages_of_the_design_end_on_sout():
    output, stages = bench.detector_stages((ROOT / "cells" / "replica.sp").read_text())
    assert stages and stages[-1].split()[2] == "sout" and stages[0].split()[1] == output


def test_detector_stages_fail_on_a_broken_chain():
    with pytest.raises(bench.BenchError, match="does not run from srep to sout"):
        bench.detector_stages(DETECTOR.replace("xdet2 detb sout", "xdet2 detb other"))
    with pytest.raises(bench.BenchError, match="0 read paths"):
        bench.detector_stages(DETECTOR.replace(" readpath", " other"))
    with pytest.raises(bench.BenchError, match="no subcircuit replica"):
        bench.detector_stages(DETECTOR.replace("subckt replica ", "subckt other "))


def test_replica_sense_deck_holds_the_detector_stages_and_the_sae_gate(deck_env):
    output, stages = bench.detector_stages(DETECTOR)
    deck = bench.sense_deck(1.62, 0.5, 0.002, (12.0, output, stages), "sense_replica").splitlines()
    assert "xread rbl pre_b srep vdd vss readpath" in deck
    assert stages[0] in deck and stages[1] in deck
    assert "xsaen vdd sout saeb vdd vss nand2" in deck and "cw_det sout vss 12f" in deck
    assert not any("io_outlatch" in line for line in deck)
    real = bench.sense_deck(1.62, 0.5, 0.002).splitlines()
    assert "xread rbl pre_b sout vdd vss readpath" in real and not any("xdet" in line for line in real)
