#!/usr/bin/env python3
"""Read and standby model of pukora, from the block simulations of one corner.

`python3 model/pukora_model.py PARAMETERS_JSON` prints the model's access time,
word-error probability and standby current. model/bench.py writes the file.
"""

import bisect
import json
import math
import sys
from pathlib import Path

CYCLE_NS = 26.04
BITS = 16
ROWS = 16
CELLS = BITS * ROWS
# the specification's access time: a bit whose dout has not settled by then is wrong
DEADLINE_NS = 8.0
# the share of words allowed past the access tail
TAIL_PROBABILITY = 1e-9
# the standby row's retention rail
STANDBY_VRET = 1.05

SCALARS = ("vdd", "v_trip_v", "i_keeper_ua", "c_rbl_ff", "c_rblr_ff", "t_en_ns", "t_wl_ns", "t_sense_ns",
           "t_det_ns", "i_vdd_sleep_na")
COUNTS = ("replica_cells",)
SAMPLED = ("i_read_ua", "i_leak_ua", "i_cell_sleep_na")
GRIDS = ("rbl_v", "rwl_v", "rwl_rise_ns")
CURVES = {"i_leak_curve_ua": "rbl_v", "i_keeper_curve_ua": "rbl_v", "rwl_rise_v": "rwl_rise_ns"}
# infinite when the output latch never opened on a read in the lumped deck
SAE = "t_sae_lumped_ns"
# measured only once the output latch has opened
FIRED_SCALARS = ("t_wlr_ns", "t_and_ns", "t_out_ns")
FIRED_GRIDS = ("rwlr_rise_ns",)
FIRED_CURVES = {"rwlr_rise_v": "rwlr_rise_ns"}

# steps of the discharge integral: in time while the wordline rises, then in bitline voltage
RISE_STEP_NS = 0.002
SWING_STEP_V = 0.002
# read-current scales on which each discharge time is tabulated, and the replica's spread in sigma
SCALE_GRID = [0.02 * 1.05 ** i for i in range(125)]
REPLICA_SIGMAS = [-9.0 + 0.05 * i for i in range(361)]


class ParameterError(Exception):
    pass


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    average = mean(values)
    return math.sqrt(sum((v - average) ** 2 for v in values) / (len(values) - 1))


def finite_list(value, length=None):
    return (isinstance(value, list) and len(value) >= 2 and (length is None or len(value) == length)
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value))


def load(path):
    """The corner's parameters; a missing, non-finite or spreadless entry is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: missing")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    parameters = {"corner": str(raw.get("corner", "?"))}
    value = raw.get(SAE)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
        raise ParameterError(f"{path}: {SAE} is missing or not a positive number (inf when sae never rose)")
    parameters[SAE] = float(value)
    fired = math.isfinite(value)
    for name in SCALARS + (FIRED_SCALARS if fired else ()):
        value = raw.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is missing or not a number")
        parameters[name] = float(value)
    for name in COUNTS:
        value = raw.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value < ROWS:
            raise ParameterError(f"{path}: {name} must be a whole number from 1 to {ROWS - 1}")
        parameters[name] = value
    for name in SAMPLED:
        values = raw.get(name)
        if not finite_list(values):
            raise ParameterError(f"{path}: {name} must be a list of at least two numbers")
        if sigma(values) == 0:
            raise ParameterError(f"{path}: {name} has no spread, so mismatch was off in its deck")
        parameters[name] = [float(v) for v in values]
    for name in GRIDS + (FIRED_GRIDS if fired else ()):
        values = raw.get(name)
        if not finite_list(values) or any(b <= a for a, b in zip(values, values[1:])):
            raise ParameterError(f"{path}: {name} must be a rising list of at least two numbers")
        parameters[name] = [float(v) for v in values]
    for name, grid in {**CURVES, **(FIRED_CURVES if fired else {})}.items():
        values = raw.get(name)
        if not finite_list(values, len(parameters[grid])):
            raise ParameterError(f"{path}: {name} must hold one number for each point of {grid}")
        parameters[name] = [float(v) for v in values]
    rows = raw.get("i_read_map_ua")
    if (not isinstance(rows, list) or len(rows) != len(parameters["rwl_v"])
            or not all(finite_list(row, len(parameters["rbl_v"])) for row in rows)):
        raise ParameterError(f"{path}: i_read_map_ua must hold a row over rbl_v for each point of rwl_v")
    parameters["i_read_map_ua"] = [[float(v) for v in row] for row in rows]
    return parameters


# interpolation

def interpolate(grid, values, x):
    """Piecewise linear, held at the ends."""
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    i = bisect.bisect_right(grid, x)
    share = (x - grid[i - 1]) / (grid[i] - grid[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def bilinear(rows_grid, columns_grid, table, row_x, column_x):
    if row_x <= rows_grid[0]:
        return interpolate(columns_grid, table[0], column_x)
    if row_x >= rows_grid[-1]:
        return interpolate(columns_grid, table[-1], column_x)
    i = bisect.bisect_right(rows_grid, row_x)
    share = (row_x - rows_grid[i - 1]) / (rows_grid[i] - rows_grid[i - 1])
    low = interpolate(columns_grid, table[i - 1], column_x)
    high = interpolate(columns_grid, table[i], column_x)
    return low + share * (high - low)


# bitline discharge

class Discharge:
    """A read bitline falling from vdd to the trip: cells read on a rising wordline against the keeper,
    with the leakage of the cells held off adding to the discharge.

    Times are from the wordline's half-supply crossing. A scale multiplies the read current of the
    cells that read, which is how a mismatch draw enters.
    """

    def __init__(self, p, capacitance_ff, readers, wordline=None):
        self.p = p
        self.capacitance = capacitance_ff
        self.readers = readers
        self.others = ROWS - readers
        if wordline:
            self.wave_ns = p[f"{wordline}_rise_ns"]
            self.wave_v = p[f"{wordline}_rise_v"]
        self.table = None

    def net_ua(self, v_rbl, v_wordline, scale):
        p = self.p
        read = bilinear(p["rwl_v"], p["rbl_v"], p["i_read_map_ua"], v_wordline, v_rbl)
        return (self.readers * scale * read - interpolate(p["rbl_v"], p["i_keeper_curve_ua"], v_rbl)
                + self.others * interpolate(p["rbl_v"], p["i_leak_curve_ua"], v_rbl))

    def time_ns(self, scale):
        """dt = C dV / I_net(V, RWL(t)) from vdd to the trip; fF V / uA is ns."""
        p = self.p
        top, trip = p["vdd"], p["v_trip_v"]
        v, t = top, self.wave_ns[0]

        # while the wordline rises
        while t < self.wave_ns[-1]:
            wordline = interpolate(self.wave_ns, self.wave_v, t)
            half = v - self.net_ua(v, wordline, scale) * RISE_STEP_NS / (2 * self.capacitance)
            wordline_half = interpolate(self.wave_ns, self.wave_v, t + RISE_STEP_NS / 2)
            v_next = min(top, v - self.net_ua(min(top, half), wordline_half, scale) * RISE_STEP_NS / self.capacitance)
            if v_next <= trip:
                return t + RISE_STEP_NS * (v - trip) / (v - v_next)
            v, t = v_next, t + RISE_STEP_NS

        # wordline settled: step the swing
        wordline = self.wave_v[-1]
        while v > trip:
            step = min(SWING_STEP_V, v - trip)
            net = self.net_ua(v - step / 2, wordline, scale)
            if net <= 0:
                return math.inf
            t += self.capacitance * step / net
            v -= step
        return t

    def tabulated(self):
        if self.table is None:
            self.table = [self.time_ns(s) for s in SCALE_GRID]
        return self.table

    def time_on_grid(self, scale):
        """time_ns interpolated on the tabulated scales, for the sums over many draws."""
        times = self.tabulated()
        if not SCALE_GRID[0] <= scale <= SCALE_GRID[-1]:
            return self.time_ns(scale)
        i = max(1, bisect.bisect_left(SCALE_GRID, scale))
        if math.isinf(times[i - 1]):
            return self.time_ns(scale)
        share = (scale - SCALE_GRID[i - 1]) / (SCALE_GRID[i] - SCALE_GRID[i - 1])
        return times[i - 1] + share * (times[i] - times[i - 1])

    def scale_needed(self, budget_ns):
        """Smallest read-current scale that reaches the trip within budget_ns; inf when none on the grid does."""
        times = self.tabulated()
        if times[-1] > budget_ns:
            return math.inf
        if times[0] <= budget_ns:
            return SCALE_GRID[0]
        i = next(k for k in range(1, len(times)) if times[k] <= budget_ns)
        slow, fast = times[i - 1], times[i]
        if math.isinf(slow):
            return SCALE_GRID[i]
        share = (slow - budget_ns) / (slow - fast)
        return SCALE_GRID[i - 1] + share * (SCALE_GRID[i] - SCALE_GRID[i - 1])


def bitline(p):
    return Discharge(p, p["c_rbl_ff"], 1, "rwl")


def replica(p):
    return Discharge(p, p["c_rblr_ff"], p["replica_cells"], "rwlr")


def trip_slope_v_per_ns(p, capacitance_ff, readers):
    """The bitline's slope at the trip with the wordline high, for the sense decks' ramps."""
    return Discharge(p, capacitance_ff, readers).net_ua(p["v_trip_v"], p["vdd"], 1.0) / capacitance_ff


# spreads, as a fraction of the mean read current

def bit_spread(p):
    """I_read and the 15 unselected leakages, each drawn apart."""
    spread = math.sqrt(sigma(p["i_read_ua"]) ** 2 + (ROWS - 1) * sigma(p["i_leak_ua"]) ** 2)
    return spread / mean(p["i_read_ua"])


def replica_spread(p):
    """k stacks in parallel: sigma(k I_read) = sqrt(k) sigma(I_read)."""
    k = p["replica_cells"]
    return math.sqrt(k) * sigma(p["i_read_ua"]) / (k * mean(p["i_read_ua"]))


# access

def bitline_offset_ns(p):
    return p["t_en_ns"] + p["t_wl_ns"] + p["t_sense_ns"]


def sae_offset_ns(p):
    return p["t_en_ns"] + p["t_wlr_ns"] + p["t_det_ns"] + p["t_and_ns"]


def replica_fired(p):
    """False when the lumped deck's output latch stayed shut through a read, so no read reaches dout."""
    return math.isfinite(p[SAE])


def access_terms(p, line=None, rep=None):
    line = line or bitline(p)
    t_bl = line.time_ns(1.0)
    bitline_path = bitline_offset_ns(p) + t_bl
    if not replica_fired(p):
        return {"t_bl_ns": t_bl, "bitline_path_ns": bitline_path, "t_rblr_ns": math.inf, "t_sae_ns": math.inf,
                "access_ns": math.inf}
    rep = rep or replica(p)
    t_rblr = rep.time_ns(1.0)
    t_sae = sae_offset_ns(p) + t_rblr
    return {"t_bl_ns": t_bl, "bitline_path_ns": bitline_path, "t_rblr_ns": t_rblr, "t_sae_ns": t_sae,
            "access_ns": max(bitline_path, t_sae) + p["t_out_ns"]}


def access_ns(p):
    return access_terms(p)["access_ns"]


# failures

def upper_tail(z):
    """P(X > z) of a standard normal."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def normal_density(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def slow_probability(discharge, budget_ns, spread):
    """Probability that a draw of the read current misses the trip within budget_ns."""
    needed = discharge.scale_needed(budget_ns)
    if math.isinf(needed):
        return 1.0
    return upper_tail((1 - needed) / spread)


def read_margin_sigma(p, line=None):
    """A bit read as a discharge is wrong when its dout has not settled by the deadline."""
    if not replica_fired(p):
        return -math.inf
    line = line or bitline(p)
    budget = DEADLINE_NS - p["t_out_ns"] - bitline_offset_ns(p)
    needed = line.scale_needed(budget)
    return (1 - needed) / bit_spread(p) if math.isfinite(needed) else -math.inf


def hold_margin_sigma(p):
    """A held bit fails when 16 leaking stacks pull the RBL through the trip within a cycle.

    The selected cell holds the non-discharging value, and its stack leaks too.
    """
    allowed = p["i_keeper_ua"] + p["c_rbl_ff"] * (p["vdd"] - p["v_trip_v"]) / CYCLE_NS
    centre = ROWS * mean(p["i_leak_ua"])
    spread = math.sqrt(ROWS) * sigma(p["i_leak_ua"])
    return (allowed - centre) / spread


def word_log_survival(p_bit, p_sae_late):
    """log of the probability that sae and all 16 bits are in time."""
    if p_bit >= 1 or p_sae_late >= 1:
        return -math.inf
    return math.log1p(-p_sae_late) + BITS * math.log1p(-p_bit)


def word_error_probability(p, line=None, rep=None):
    """A word is wrong when sae or a bit settles dout after the deadline, or a held bit droops through the trip."""
    if not replica_fired(p):
        return 1.0
    line = line or bitline(p)
    rep = rep or replica(p)
    p_bit = min(1.0, upper_tail(read_margin_sigma(p, line)) + upper_tail(hold_margin_sigma(p)))
    p_sae = slow_probability(rep, DEADLINE_NS - p["t_out_ns"] - sae_offset_ns(p), replica_spread(p))
    return -math.expm1(word_log_survival(p_bit, p_sae))


def late_bit_probability(p, line=None, rep=None):
    """Probability that a word has a bit whose sout rises after sae, so its dout moves twice.

    The replica's own draw sets sae; the bits of the word are drawn apart against it. Without sae every
    word is counted, since none of its bits reaches dout.
    """
    if not replica_fired(p):
        return 1.0
    line = line or bitline(p)
    rep = rep or replica(p)
    bits, spread = bit_spread(p), replica_spread(p)
    total = 0.0
    step = REPLICA_SIGMAS[1] - REPLICA_SIGMAS[0]
    for z in REPLICA_SIGMAS:
        scale = 1 + spread * z
        t_sae = sae_offset_ns(p) + rep.time_on_grid(scale) if scale > 0 else math.inf
        if math.isinf(t_sae):
            continue
        p_late = slow_probability(line, t_sae - bitline_offset_ns(p), bits)
        word = 1.0 if p_late >= 1 else -math.expm1(BITS * math.log1p(-p_late))
        total += normal_density(z) * step * word
    return min(1.0, total)


def access_tail_ns(p, line=None, rep=None, probability=TAIL_PROBABILITY):
    """The access time that all but `probability` of words meet, the replica's draw included."""
    if not replica_fired(p):
        return math.inf
    line = line or bitline(p)
    rep = rep or replica(p)
    bits, spread = bit_spread(p), replica_spread(p)

    def missed(access):
        settle = access - p["t_out_ns"]
        p_bit = slow_probability(line, settle - bitline_offset_ns(p), bits)
        p_sae = slow_probability(rep, settle - sae_offset_ns(p), spread)
        return -math.expm1(word_log_survival(p_bit, p_sae))

    low, high = access_ns(p), 100.0
    if missed(high) > probability:
        return math.inf
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if missed(middle) > probability else (low, middle)
    return high


# standby

def standby_na(p):
    """256 cell leakages on the retention rail, and the header and always-on logic on vdd."""
    return CELLS * mean(p["i_cell_sleep_na"]) + p["i_vdd_sleep_na"]


def figures(p):
    line = bitline(p)
    rep = replica(p) if replica_fired(p) else None
    terms = access_terms(p, line, rep)
    return {
        "model_access_ns": terms["access_ns"],
        "model_bitline_path_ns": terms["bitline_path_ns"],
        "model_t_bl_ns": terms["t_bl_ns"],
        "model_t_rblr_ns": terms["t_rblr_ns"],
        "model_t_sae_ns": terms["t_sae_ns"],
        "read_margin_sigma": read_margin_sigma(p, line),
        "hold_margin_sigma": hold_margin_sigma(p),
        "word_error_probability": word_error_probability(p, line, rep),
        "late_bit_probability": late_bit_probability(p, line, rep),
        "access_tail_ns": access_tail_ns(p, line, rep),
        "model_standby_na": standby_na(p),
    }


def summary(p, f=None):
    f = f or figures(p)
    return "\n".join([
        f"pukora model at {p['corner']} (Python model, parameters from the block simulations of this corner):",
        f"  access time             {f['model_access_ns']:.3f} ns"
        f" (bitline path {f['model_bitline_path_ns']:.3f} ns, sae {f['model_t_sae_ns']:.3f} ns)",
        f"  access tail             {f['access_tail_ns']:.3f} ns, met by all but {TAIL_PROBABILITY:g} of words",
        f"  word-error probability  {f['word_error_probability']:.3g}"
        f" (read margin {f['read_margin_sigma']:.3g} sigma, hold margin {f['hold_margin_sigma']:.3g} sigma)",
        f"  late-bit probability    {f['late_bit_probability']:.3g}",
        f"  standby current         {f['model_standby_na']:.3g} nA at vret = {STANDBY_VRET} V",
    ])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: pukora_model.py PARAMETERS_JSON")
    try:
        parameters = load(argv[1])
    except ParameterError as error:
        sys.exit(f"pukora_model: {error}")
    print(summary(parameters))


if __name__ == "__main__":
    main(sys.argv)
