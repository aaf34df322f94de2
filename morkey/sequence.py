"""Phase lengths of the sequencer, read from its RTL, and the control levels of a power-up."""
import re

from morkey.spice import ROOT

RTL = ROOT / "rtl/morkey_seq.sv"
PERIOD_NS = 10.0
PHASES = ("RESET", "BIAS", "CLOSE", "FLOAT", "RAMP")


class SequenceError(ValueError):
    """The RTL does not give the phase lengths."""


def phase_clocks(text=None):
    """Clocks of each power-up phase, from the localparams of the RTL."""
    text = RTL.read_text() if text is None else text
    clocks = {}
    for phase in PHASES:
        match = re.search(rf"localparam\s+int\s+{phase}_CLOCKS\s*=\s*(\d+)\s*;", text)
        if not match:
            raise SequenceError(f"the RTL has no {phase}_CLOCKS")
        clocks[phase] = int(match.group(1))
        if clocks[phase] < 1:
            raise SequenceError(f"{phase}_CLOCKS is {clocks[phase]}")
    return clocks


def phase_starts(start_ns, clocks=None):
    """Start of each phase in ns, from the start of Reset, and of the first PRE clock."""
    clocks = phase_clocks() if clocks is None else clocks
    starts = {}
    at = start_ns
    for phase in PHASES:
        starts[phase] = at
        at += clocks[phase] * PERIOD_NS
    starts["PRE"] = at
    return starts


def power_up_edges(start_ns, clocks=None):
    """(ns, level) changes of each control of one power-up, as the sequencer drives them.

    Levels are 1 and 0 at the macro pins. The first read's PRE clock ends the list.
    """
    t = phase_starts(start_ns, clocks)
    return {
        "wl_all": [(t["RESET"], 1), (t["CLOSE"], 0)],
        "bias_en": [(t["BIAS"], 1), (t["RAMP"], 0)],
        "bus_dis": [(t["BIAS"], 0)],
        "pass": [(t["FLOAT"], 0)],
        "rail_dis": [(t["RAMP"], 0)],
        "pwr_en": [(t["RAMP"], 1)],
        "pre_n": [(t["PRE"], 0), (t["PRE"] + PERIOD_NS, 1)],
    }


IDLE_LEVELS = {"wl_all": 0, "bias_en": 0, "bus_dis": 1, "pass": 1, "rail_dis": 1, "pwr_en": 0, "pre_n": 1}
