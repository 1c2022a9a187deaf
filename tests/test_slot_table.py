"""Netlist slot table against the designed response."""

import re

import numpy as np
import pytest
from scipy.signal import lfilter

from atrimscfilter import design, slots

FRAMES = 40
MATCH = 1e-12
MISMATCH = 1e-3


@pytest.fixture(scope="module")
def texts():
    return slots.read_texts()


@pytest.fixture(scope="module")
def designed():
    counts = design.load_counts()
    stuffed = np.zeros(2 * FRAMES)
    stuffed[0] = 1.0
    return lfilter(counts.numerator(), counts.denominator(), stuffed)


def impulse_error(texts, designed):
    table = slots.slot_table(texts)
    for line in slots.describe(table):
        print(line)
    impulse = np.zeros(FRAMES)
    impulse[0] = 1.0
    response = slots.run_table(table, impulse)
    return float(np.max(np.abs(response - designed)))


def mutated(texts, name, edits):
    """Copy of the texts with edits to one file; an edit that matches nothing is an error of the case."""
    text = texts[name]
    for pattern, replacement in edits:
        text, hits = re.subn(pattern, replacement, text, flags=re.M)
        assert hits == 1, f"{pattern!r} matches {hits} lines of {name}"
    return {**texts, name: text}


def test_netlists_give_the_designed_response(texts, designed):
    error = impulse_error(texts, designed)
    print(f"largest difference from the designed impulse response: {error:.2e}")
    assert error < MATCH


SLOT_A = "sa san sae saen sb sbn"
SLOT_B = "sb sbn sbe sben sa san"
WIRING_FAULTS = {
    # A summer or the recursion clocked on the other slot
    "S1 on slot B": ("filter_core", [(rf"^(xs1 .* vcm) {SLOT_A}", rf"\1 {SLOT_B}")]),
    "S0 on slot A": ("filter_core", [(rf"^(xs0 .* vcm) {SLOT_B}", rf"\1 {SLOT_A}")]),
    "R on slot B": ("filter_core", [(rf"^(xr .* vcm) {SLOT_A}", rf"\1 {SLOT_B}")]),

    # S0 and S1 branches crossed
    "S0 and S1 taps exchanged": ("filter_core", [(r"^xs0 rp rn h2p h2n h4p h4n", "xs0 h1p h1n h3p h3n h5p h5n"),
                                                 (r"^xs1 h1p h1n h3p h3n h5p h5n", "xs1 rp rn h2p h2n h4p h4n")]),
    "middle taps of S0 and S1 crossed": ("filter_core", [(r"^(xs0 rp rn) h2p h2n", r"\1 h3p h3n"),
                                                         (r"^(xs1 h1p h1n) h3p h3n", r"\1 h2p h2n")]),
    "multiplexer inputs crossed": ("filter_core", [(r"^xmux s0p s0n s1p s1n", "xmux s1p s1n s0p s0n")]),

    # One branch with its p and n sides swapped
    "b sides swapped": ("summer_rec", [(r"^xinbp i0p", "xinbp i0n"), (r"^xinbn i0n", "xinbn i0p")]),
    "c1 sides swapped at the core": ("filter_core", [(r"^(xr inp inn) h1p h1n", r"\1 h1n h1p")]),
    "e11 sides swapped": ("summer_s1", [(r"^xine11p i1p", "xine11p i1n"), (r"^xine11n i1n", "xine11n i1p")]),
}


@pytest.mark.parametrize("fault", WIRING_FAULTS)
def test_wiring_fault_changes_the_response(texts, designed, fault):
    error = impulse_error(mutated(texts, *WIRING_FAULTS[fault]), designed)
    print(f"{fault}: largest difference {error:.3f}")
    assert error > MISMATCH


UNREADABLE = {
    "unknown instance in a summer": ("summer_s0", [(r"^(\.ends summer_s0)", r"xextra e01_p vcm mystery\n\1")]),
    "unknown instance in the core": ("filter_core", [(r"^(\.ends filter_core)", r"xextra rp rn buffer\n\1")]),
    "switch with a missing net": ("summer_s0", [(r"^xine00p i0p e00_p s sn vdd vss", "xine00p i0p e00_p s sn vdd")]),
    "unsupported element": ("half_delay", [(r"^(\.ends half_delay)$", r"rleak vgp vgn 1g\n\1")]),
    "no .ends": ("summer_s1", [(r"^\.ends summer_s1", "")]),
    "capacitor off the unit": ("summer_rec", [(r"^(xc2pu1 \S+ \S+ cap_cmim) w=8.6u", r"\1 w=8u")]),
    "switch gated by a supply": ("half_delay_small", [(r"^(xflipp platep outp) h hn", r"\1 vdd vss")]),
}


@pytest.mark.parametrize("case", UNREADABLE)
def test_unreadable_netlist_is_an_error(texts, case):
    with pytest.raises(slots.NetlistError) as error:
        slots.slot_table(mutated(texts, *UNREADABLE[case]))
    print(f"{case}: {error.value}")
