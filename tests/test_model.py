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
    p = {"corner": "tt_1v80_27c", "vdd": 1.8, "v_trip_v": 0.8, "i_keeper_ua": 5.0, "c_rbl_ff": 20.0,
         "t_en_ns": 0.4, "t_wl_ns": 0.3, "t_sense_ns": 0.2, "t_sae_ns": 4.0, "t_out_ns": 0.5,
         "i_vdd_sleep_na": 2.0,
         "i_read_ua": [50.0, 60.0, 70.0], "i_leak_ua": [0.001, 0.002, 0.003],
         "i_cell_sleep_na": [0.01, 0.02, 0.03]}
    p.update(changes)
    return p


# equations

def test_bitline_time_is_charge_over_net_current():
    # 20 fF over 1 V at 60 - 5 - 15 * 0.002 = 54.97 uA
    assert model.bitline_ns(20.0, 1.0, 60.0, 5.0, 0.03) == pytest.approx(20.0 / 54.97, rel=1e-9)


def test_keeper_and_leakage_slow_the_bitline_and_read_current_speeds_it():
    base = model.bitline_ns(20.0, 1.0, 60.0, 5.0, 0.03)
    assert model.bitline_ns(20.0, 1.0, 60.0, 10.0, 0.03) > base
    assert model.bitline_ns(20.0, 1.0, 60.0, 5.0, 3.0) > base
    assert model.bitline_ns(20.0, 1.0, 120.0, 5.0, 0.03) < base


def test_bitline_that_never_discharges_is_infinite():
    assert model.bitline_ns(20.0, 1.0, 5.0, 5.0, 0.03) == math.inf


def test_access_takes_the_sae_path_when_it_is_later():
    # bitline path 0.4 + 0.3 + 20 * 1.0 / 54.97 + 0.2 = 1.264 ns, sae 4 ns, then 0.5 ns out
    assert model.access_ns(parameters()) == pytest.approx(4.5, rel=1e-9)


def test_access_takes_the_bitline_path_when_it_is_later():
    p = parameters(t_sae_ns=1.0)
    assert model.access_ns(p) == pytest.approx(0.4 + 0.3 + 20.0 / 54.97 + 0.2 + 0.5, rel=1e-9)


def test_read_margin_in_sigma():
    # window 4 - 0.4 - 0.3 - 0.2 = 3.1 ns, needed 5 + 20 / 3.1 uA, centre 60 - 15 * 0.002,
    # spread sqrt(10^2 + 15 * 0.001^2)
    needed = 5.0 + 20.0 / 3.1
    expected = (60.0 - 0.03 - needed) / math.sqrt(100.0 + 15e-6)
    assert model.read_margin_sigma(parameters()) == pytest.approx(expected, rel=1e-9)


def test_read_margin_shrinks_with_an_earlier_sae_and_a_stronger_keeper():
    base = model.read_margin_sigma(parameters())
    assert model.read_margin_sigma(parameters(t_sae_ns=2.0)) < base
    assert model.read_margin_sigma(parameters(i_keeper_ua=20.0)) < base


def test_hold_margin_in_sigma():
    # allowed 5 + 20 / 26.04 uA against 16 * 0.002, spread 4 * 0.001
    expected = (5.0 + 20.0 / 26.04 - 0.032) / 0.004
    assert model.hold_margin_sigma(parameters()) == pytest.approx(expected, rel=1e-9)


def test_word_error_combines_sixteen_bits():
    p = parameters(i_read_ua=[9.0, 10.0, 11.0], t_sae_ns=5.0, c_rbl_ff=4.0)
    bit = model.upper_tail(model.read_margin_sigma(p)) + model.upper_tail(model.hold_margin_sigma(p))
    assert 1e-6 < bit < 0.5
    assert model.word_error_probability(p) == pytest.approx(1 - (1 - bit) ** 16, rel=1e-9)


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
    assert loaded["c_rbl_ff"] == 20.0 and loaded["i_read_ua"] == [50.0, 60.0, 70.0]


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(model.ParameterError, match="missing"):
        model.load(tmp_path / "none.json")


def test_load_fails_on_garbled_text(tmp_path):
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(write(tmp_path, "{c_rbl_ff: twenty"))


@pytest.mark.parametrize("name", ["t_sae_ns", "c_rbl_ff", "i_vdd_sleep_na"])
def test_load_fails_on_a_missing_scalar(tmp_path, name):
    p = parameters()
    del p[name]
    with pytest.raises(model.ParameterError, match=name):
        model.load(write(tmp_path, p))


def test_load_fails_on_a_value_that_is_not_a_number(tmp_path):
    with pytest.raises(model.ParameterError, match="v_trip_v"):
        model.load(write(tmp_path, parameters(v_trip_v="0.8 V")))


@pytest.mark.parametrize("name", ["i_read_ua", "i_leak_ua", "i_cell_sleep_na"])
def test_load_fails_when_a_spread_is_zero(tmp_path, name):
    with pytest.raises(model.ParameterError, match="no spread"):
        model.load(write(tmp_path, parameters(**{name: [1.0, 1.0, 1.0]})))


def test_load_fails_on_a_single_sample(tmp_path):
    with pytest.raises(model.ParameterError, match="at least two"):
        model.load(write(tmp_path, parameters(i_read_ua=[60.0])))


def test_command_line_says_the_figures_are_the_models(tmp_path, capsys):
    model.main(["pukora_model.py", str(write(tmp_path, parameters()))])
    printed = capsys.readouterr().out
    assert "Python model" in printed and "4.500 ns" in printed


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
    """Waveforms of three reads with each read's delays (en, wordline, olat, out) after its edge."""
    run = bench.read_bench(1.0)
    vdd = 1.8
    points = {"time": [], "v(clk)": [], "v(xdut.rd_en)": [], "v(xdut.rwl5)": [], "v(xdut.rwl10)": [],
              "v(xdut.olat)": [], "v(dout0)": []}
    step = 0.01
    t = 0.0
    dout_level = 0.0
    while t < run.stop_ns:
        k = max(0, min(len(run.cycles) - 1, math.floor((t - run.start_ns) / 26.04)))
        since = t - run.edge(k)
        en, wordline, olat, out = delays[k]
        high = 0 <= since < 13.02
        row = run.cycles[k].addr
        points["time"].append(t * 1e-9)
        points["v(clk)"].append(vdd if high else 0.0)
        points["v(xdut.rd_en)"].append(vdd if high and since >= en else 0.0)
        for name in (5, 10):
            on = high and name == row and since >= en + wordline
            points[f"v(xdut.rwl{name})"].append(vdd if on else 0.0)
        points["v(xdut.olat)"].append(vdd if high and since >= olat else 0.0)
        if since >= olat + out and since < 13.02:
            dout_level = vdd if run.array[row] & 1 else 0.0
        points["v(dout0)"].append(dout_level)
        t += step
    return table(points), run


def test_periphery_delays_take_the_worst_read_in_either_order():
    first = (0.4, 0.3, 4.0, 0.5)
    early, late = (0.6, 0.3, 4.2, 0.5), (0.4, 0.5, 4.0, 0.7)
    for delays in ([first, early, late], [first, late, early]):
        waveforms, run = edge_waveforms(delays)
        found = bench.periphery_delays(waveforms, run, 1.8)
        assert found["t_en_ns"] == pytest.approx(0.6, abs=0.02)
        assert found["t_wl_ns"] == pytest.approx(0.5, abs=0.02)
        assert found["t_sae_ns"] == pytest.approx(4.2, abs=0.02)
        assert found["t_out_ns"] == pytest.approx(0.7, abs=0.02)


def test_periphery_delays_fail_when_olat_never_opens():
    waveforms, run = edge_waveforms([(0.4, 0.3, 4.0, 0.5)] * 3)
    waveforms["v(xdut.olat)"] = [0.0] * len(waveforms["time"])
    with pytest.raises(measure.MeasureError, match="olat"):
        bench.periphery_delays(waveforms, run, 1.8)
