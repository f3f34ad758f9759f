import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from waveforms import table, write_wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import readport  # noqa: E402
from measure import MeasureError  # noqa: E402

SLOW_SUPPLY = 1.62
FAST_SUPPLY = 1.98
TRIP = 0.65
RAMP_NS = 0.4
RWL_RISE_NS = 5.0
HOLD_START_NS = 4.3
HOLD_END_NS = 30.4


# waveform building

def pulse(rise, fall, supply, ramp=RAMP_NS):
    """0 to supply and back, each edge a linear ramp centred on its time, staying high if fall is None."""
    points = [(0.0, 0.0), (rise - ramp / 2, 0.0), (rise + ramp / 2, supply)]
    if fall is not None:
        points += [(fall - ramp / 2, supply), (fall + ramp / 2, 0.0)]
    return points








SENSE_NS = 0.2
MARGIN_NS = 0.3


def fall_table(through, supply=SLOW_SUPPLY, rise=RWL_RISE_NS, fall=9.0, start=None, trip=TRIP,
               precharged=2.0, margin=MARGIN_NS):
    """RWL up at `rise`, RBL falling in 1 ns to 0 through the trip at `through`, then precharged again;
    sout rises SENSE_NS after the trip and det `margin` after sout (None: det never rises)."""
    begin = through - (supply - trip) / supply
    low = supply if start is None else start
    rbl = [(0.0, low), (precharged - 0.2, low), (precharged, supply), (begin, supply),
           (begin + 1.0, 0.0), (10.0, 0.0), (10.5, supply)]
    sout = pulse(through + SENSE_NS, 10.2, supply, ramp=0.1)
    det = [(0.0, 0.0), (12.0, 0.0)] if margin is None else pulse(through + SENSE_NS + margin, 10.8, supply, ramp=0.1)
    return table({"v(rwl0)": pulse(rise, fall, supply), "v(x1.rbl)": rbl, "v(sout)": sout, "v(det)": det}, 12.0)


def hold_table(dips, supply=FAST_SUPPLY, rise=HOLD_START_NS, fall=HOLD_END_NS):
    """RWL pulse and an RBL at supply with V-shaped (time, lowest level) dips, 1 ns wide."""
    rbl = [(0.0, supply)]
    for time, low in sorted(dips):
        rbl += [(time - 0.5, supply), (time, low), (time + 0.5, supply)]
    rbl.append((32.0, supply))
    return table({"v(rwl0)": pulse(rise, fall, supply), "v(x1.rbl)": rbl}, 32.0)


def trip_sweep(trip=TRIP, supply=FAST_SUPPLY, descending=False, extra_crossing=False):
    """The sense inverter's DC sweep, sout passing half supply where the forced RBL is at trip."""
    forced = [k * supply / 990 for k in range(991)]
    sout = []
    for level in forced:
        value = min(supply, max(0.0, supply / 2 - (level - trip) * 20))
        if extra_crossing and level > trip + 0.3:
            value = supply
        sout.append(value)
    if descending:
        forced, sout = forced[::-1], sout[::-1]
    return {"vforce_rbl": forced, "v(sout)": sout}


# sense_trip

@pytest.mark.parametrize("descending", [False, True], ids=["rising sweep", "falling sweep"])
@pytest.mark.parametrize("trip", [0.65, 1.3])
def test_sense_trip(trip, descending):
    level = readport.sense_trip(trip_sweep(trip, descending=descending), FAST_SUPPLY)
    assert level == pytest.approx(trip, abs=1e-9)


def test_sense_trip_crossing_twice():
    with pytest.raises(MeasureError):
        readport.sense_trip(trip_sweep(extra_crossing=True), FAST_SUPPLY)


def test_sense_trip_never_crossing():
    sweep = trip_sweep()
    sweep["v(sout)"] = [FAST_SUPPLY] * len(sweep["v(sout)"])
    with pytest.raises(MeasureError):
        readport.sense_trip(sweep, FAST_SUPPLY)


# discharge_ns

@pytest.mark.parametrize("delay", [0.35, 1.4])
def test_discharge_known_answer(delay):
    figure = readport.discharge_ns(fall_table(RWL_RISE_NS + delay), TRIP, SLOW_SUPPLY)
    assert figure == pytest.approx(delay, abs=1e-6)


def test_discharge_from_half_supply():
    # the ramp is 0.4 ns long, so a threshold other than half supply moves the start
    figure = readport.discharge_ns(fall_table(5.6, rise=5.0), TRIP, SLOW_SUPPLY)
    assert figure == pytest.approx(0.6, abs=1e-6)


def test_discharge_ignores_precharge_rise():
    # RBL starts low and is precharged through the trip before the read
    figure = readport.discharge_ns(fall_table(5.6, start=0.0), TRIP, SLOW_SUPPLY)
    assert figure == pytest.approx(0.6, abs=1e-6)


def test_discharge_never_reaches_trip():
    columns = fall_table(5.6)
    columns["v(x1.rbl)"] = [max(level, 1.0) for level in columns["v(x1.rbl)"]]
    with pytest.raises(MeasureError):
        readport.discharge_ns(columns, TRIP, SLOW_SUPPLY)


def test_discharge_after_wordline_falls():
    with pytest.raises(MeasureError):
        readport.discharge_ns(fall_table(7.0, fall=6.0), TRIP, SLOW_SUPPLY)


def test_discharge_bitline_low_before_read():
    columns = fall_table(5.6)
    columns["v(x1.rbl)"] = [0.3] * len(columns["v(x1.rbl)"])
    with pytest.raises(MeasureError):
        readport.discharge_ns(columns, TRIP, SLOW_SUPPLY)


def test_discharge_precharge_late():
    # RBL passes the trip upwards after RWL rises, so its later fall is no read
    with pytest.raises(MeasureError):
        readport.discharge_ns(fall_table(5.8, start=0.0, precharged=5.3), TRIP, SLOW_SUPPLY)


def test_discharge_wordline_never_rises():
    columns = fall_table(5.6)
    columns["v(rwl0)"] = [0.0] * len(columns["v(rwl0)"])
    with pytest.raises(MeasureError):
        readport.discharge_ns(columns, TRIP, SLOW_SUPPLY)


# droop_margin_mv

@pytest.mark.parametrize("dips", [[(8.0, 1.3), (20.0, 1.2)], [(8.0, 1.2), (20.0, 1.3)]],
                         ids=["lowest last", "lowest first"])
def test_droop_lowest_point(dips):
    margin = readport.droop_margin_mv(hold_table(dips), TRIP, FAST_SUPPLY)
    assert margin == pytest.approx((1.2 - TRIP) * 1e3, abs=1e-6)


def test_droop_below_trip():
    margin = readport.droop_margin_mv(hold_table([(12.0, 0.5)]), TRIP, FAST_SUPPLY)
    assert margin == pytest.approx(-150.0, abs=1e-6)


def test_droop_only_while_wordline_high():
    # dips before the rise and after the fall lie outside the hold
    dips = [(2.0, 0.2), (16.0, 1.5), (31.5, 0.2)]
    margin = readport.droop_margin_mv(hold_table(dips), TRIP, FAST_SUPPLY)
    assert margin == pytest.approx((1.5 - TRIP) * 1e3, abs=1e-6)


def test_droop_short_hold():
    with pytest.raises(MeasureError):
        readport.droop_margin_mv(hold_table([(12.0, 1.5)], fall=25.0), TRIP, FAST_SUPPLY)


def test_droop_wordline_never_falls():
    with pytest.raises(MeasureError):
        readport.droop_margin_mv(hold_table([(12.0, 1.5)], fall=None), TRIP, FAST_SUPPLY)


def test_droop_missing_bitline():
    columns = hold_table([(12.0, 1.5)])
    del columns["v(x1.rbl)"]
    with pytest.raises(MeasureError):
        readport.droop_margin_mv(columns, TRIP, FAST_SUPPLY)


# figures from files and the command line

# replica_margin_ns

@pytest.mark.parametrize("margin", [0.25, 0.6])
def test_replica_margin_known_answer(margin):
    figure = readport.replica_margin_ns(fall_table(5.6, margin=margin), SLOW_SUPPLY)
    assert figure == pytest.approx(margin, abs=1e-6)


def test_replica_margin_negative_when_detector_first():
    figure = readport.replica_margin_ns(fall_table(5.6, margin=-0.15), SLOW_SUPPLY)
    assert figure == pytest.approx(-0.15, abs=1e-6)


def test_replica_margin_detector_never_rises():
    with pytest.raises(MeasureError):
        readport.replica_margin_ns(fall_table(5.6, margin=None), SLOW_SUPPLY)


@pytest.mark.parametrize("missing", ["v(sout)", "v(det)"])
def test_replica_margin_missing_column(missing):
    columns = fall_table(5.6)
    del columns[missing]
    with pytest.raises(MeasureError):
        readport.replica_margin_ns(columns, SLOW_SUPPLY)


def write_run(folder, supply, trip, through, dips):
    write_wrdata(folder / "read_fall.txt", fall_table(through, supply, trip=trip))
    write_wrdata(folder / "read_hold.txt", hold_table(dips, supply))
    write_wrdata(folder / "read_trip.txt", trip_sweep(trip, supply))


def test_figures_from_files(tmp_path, monkeypatch):
    write_run(tmp_path, SLOW_SUPPLY, TRIP, 5.45, [(10.0, 1.4)])
    monkeypatch.setenv("SIGNOFF_VDD", str(SLOW_SUPPLY))
    figures = readport.figures(tmp_path)
    assert set(figures) == {"read_discharge_ns", "replica_margin_ns", "read_droop_margin_mv"}
    # files carry eight significant digits, as ngspice writes them with numdgt=7
    assert figures["read_discharge_ns"] == pytest.approx(0.45, abs=1e-5)
    assert figures["read_droop_margin_mv"] == pytest.approx(750.0, abs=1e-3)
    assert figures["replica_margin_ns"] == pytest.approx(MARGIN_NS, abs=1e-5)


@pytest.mark.parametrize("name", ["read_fall.txt", "read_hold.txt", "read_trip.txt"])
def test_figures_missing_file(tmp_path, monkeypatch, name):
    write_run(tmp_path, SLOW_SUPPLY, TRIP, 5.45, [(10.0, 1.4)])
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_VDD", str(SLOW_SUPPLY))
    with pytest.raises(MeasureError):
        readport.figures(tmp_path)


@pytest.mark.parametrize("name", ["read_fall.txt", "read_hold.txt", "read_trip.txt"])
@pytest.mark.parametrize("damage", ["truncated", "not a number", "empty"])
def test_figures_garbled_file(tmp_path, monkeypatch, name, damage):
    write_run(tmp_path, SLOW_SUPPLY, TRIP, 5.45, [(10.0, 1.4)])
    path = tmp_path / name
    lines = path.read_text().split("\n")
    if damage == "truncated":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "not a number":
        lines[5] = lines[5].replace("e", "x", 1)
    else:
        lines = [""]
    path.write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_VDD", str(SLOW_SUPPLY))
    with pytest.raises(MeasureError):
        readport.figures(tmp_path)


def test_figures_need_supply(tmp_path, monkeypatch):
    write_run(tmp_path, SLOW_SUPPLY, TRIP, 5.45, [(10.0, 1.4)])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        readport.figures(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, FAST_SUPPLY, 1.0, 5.2, [(10.0, 1.9)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(FAST_SUPPLY))
    readport.main()
    assert capsys.readouterr().out == ("read_discharge_ns = 0.2\nreplica_margin_ns = 0.3\n"
                                       "read_droop_margin_mv = 900\n")


def run_script(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "readport.py")], env=environment,
                          capture_output=True, text=True)


def test_script_exit_status(tmp_path):
    write_run(tmp_path, SLOW_SUPPLY, TRIP, 5.45, [(10.0, 1.4)])
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(SLOW_SUPPLY)}
    assert run_script(environment).returncode == 0
    (tmp_path / "read_hold.txt").unlink()
    failed = run_script(environment)
    assert failed.returncode != 0
    assert "read_hold.txt" in failed.stderr
    assert run_script({"SIGNOFF_VDD": str(SLOW_SUPPLY)}).returncode != 0
