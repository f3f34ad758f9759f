#!/usr/bin/env python3
"""Read and standby model of pukora, from the block simulations of one corner.

`python3 model/pukora_model.py PARAMETERS_JSON` prints the model's access time,
word-error probability and standby current. model/bench.py writes the file.
"""

import json
import math
import sys
from pathlib import Path

CYCLE_NS = 26.04
BITS = 16
ROWS = 16
CELLS = BITS * ROWS
# the standby row's retention rail
STANDBY_VRET = 1.05

SCALARS = ("vdd", "v_trip_v", "i_keeper_ua", "c_rbl_ff", "t_en_ns", "t_wl_ns", "t_sense_ns",
           "t_sae_ns", "t_out_ns", "i_vdd_sleep_na")
SAMPLED = ("i_read_ua", "i_leak_ua", "i_cell_sleep_na")


class ParameterError(Exception):
    pass


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    average = mean(values)
    return math.sqrt(sum((v - average) ** 2 for v in values) / (len(values) - 1))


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
    for name in SCALARS:
        value = raw.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is missing or not a number")
        parameters[name] = float(value)
    for name in SAMPLED:
        values = raw.get(name)
        if (not isinstance(values, list) or len(values) < 2
                or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)):
            raise ParameterError(f"{path}: {name} must be a list of at least two numbers")
        if sigma(values) == 0:
            raise ParameterError(f"{path}: {name} has no spread, so mismatch was off in its deck")
        parameters[name] = [float(v) for v in values]
    return parameters


# bitline

def swing_v(p):
    return p["vdd"] - p["v_trip_v"]


def bitline_ns(c_rbl_ff, swing, i_read_ua, i_keeper_ua, i_leak_sum_ua):
    """C_RBL (vdd - V_trip) / (I_read - I_keeper - sum of leakages); fF V / uA is ns."""
    net = i_read_ua - i_keeper_ua - i_leak_sum_ua
    if net <= 0:
        return math.inf
    return c_rbl_ff * swing / net


# access

def access_terms(p):
    i_read, i_leak = mean(p["i_read_ua"]), mean(p["i_leak_ua"])
    t_bl = bitline_ns(p["c_rbl_ff"], swing_v(p), i_read, p["i_keeper_ua"], (ROWS - 1) * i_leak)
    bitline_path = p["t_en_ns"] + p["t_wl_ns"] + t_bl + p["t_sense_ns"]
    return {"t_bl_ns": t_bl, "bitline_path_ns": bitline_path,
            "access_ns": max(bitline_path, p["t_sae_ns"]) + p["t_out_ns"]}


def access_ns(p):
    return access_terms(p)["access_ns"]


# failures

def upper_tail(z):
    """P(X > z) of a standard normal."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def read_margin_sigma(p):
    """A read fails when the net current misses C_RBL (vdd - V_trip) in the time to sae.

    The spread is that of I_read less the 15 unselected leakages, each drawn apart.
    """
    window = p["t_sae_ns"] - p["t_en_ns"] - p["t_wl_ns"] - p["t_sense_ns"]
    if window <= 0:
        return -math.inf
    needed = p["i_keeper_ua"] + p["c_rbl_ff"] * swing_v(p) / window
    unselected = ROWS - 1
    centre = mean(p["i_read_ua"]) - unselected * mean(p["i_leak_ua"])
    spread = math.sqrt(sigma(p["i_read_ua"]) ** 2 + unselected * sigma(p["i_leak_ua"]) ** 2)
    return (centre - needed) / spread


def hold_margin_sigma(p):
    """A held bit fails when 16 leaking stacks pull the RBL through the trip within a cycle.

    The selected cell holds the non-discharging value, and its stack leaks too.
    """
    allowed = p["i_keeper_ua"] + p["c_rbl_ff"] * swing_v(p) / CYCLE_NS
    centre = ROWS * mean(p["i_leak_ua"])
    spread = math.sqrt(ROWS) * sigma(p["i_leak_ua"])
    return (allowed - centre) / spread


def word_error_probability(p):
    """Either failure in any of the 16 bits of a word."""
    bit = min(1.0, upper_tail(read_margin_sigma(p)) + upper_tail(hold_margin_sigma(p)))
    return -math.expm1(BITS * math.log1p(-bit)) if bit < 1 else 1.0


# standby

def standby_na(p):
    """256 cell leakages on the retention rail, and the header and always-on logic on vdd."""
    return CELLS * mean(p["i_cell_sleep_na"]) + p["i_vdd_sleep_na"]


def figures(p):
    terms = access_terms(p)
    return {
        "model_access_ns": terms["access_ns"],
        "model_bitline_path_ns": terms["bitline_path_ns"],
        "model_t_bl_ns": terms["t_bl_ns"],
        "read_margin_sigma": read_margin_sigma(p),
        "hold_margin_sigma": hold_margin_sigma(p),
        "word_error_probability": word_error_probability(p),
        "model_standby_na": standby_na(p),
    }


def summary(p):
    f = figures(p)
    return "\n".join([
        f"pukora model at {p['corner']} (Python model, parameters from the block simulations of this corner):",
        f"  access time             {f['model_access_ns']:.3f} ns",
        f"  word-error probability  {f['word_error_probability']:.3g}"
        f" (read margin {f['read_margin_sigma']:.3g} sigma, hold margin {f['hold_margin_sigma']:.3g} sigma)",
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
