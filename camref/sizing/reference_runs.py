"""The reference as drawn, simulated at every corner point and in mismatch to size the rest."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice
from ..blocks.current_reference import CurrentReference
from ..records import CORE, Group, SizingError
from ..reference_bench import deck as reference_deck, mismatch_deck
from ..resistor_temperature import put_back
from .equations import K, MISMATCH_SAMPLES, MISMATCH_SEED, all_cases
from .kit_runs import _run


def drawn_reference(strips, strip_length, mirror, kit="sky130A"):
    return CurrentReference(K, strips, strip_length, Group(CORE.width, CORE.length), mirror,
                            kit=kit)


def reference_mismatch(strips, strip_length, mirror, folder, kit="sky130A",
                       samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """Output A of `samples` copies of the drawn reference in one tt_mm deck at 27 C, each
    copy its own mismatch sample, strips' tc put back: a list of A."""
    reference = drawn_reference(strips, strip_length, mirror, kit)
    commands = "op\n" + "".join(ngspice.emit("ia", f"i(VA{sample})") for sample in range(samples))
    deck = put_back(mismatch_deck(reference, samples, seed, kit), 27, kit)
    deck = deck.replace(".end\n", ".control\n" + commands + ".endc\n.end\n")
    values = _run(ngspice.run, deck, Path(folder), seed)
    found = values.get("ia", [])
    if len(found) != samples:
        raise SizingError(f"the reference's mismatch run printed {len(found)} of {samples} currents")
    if min(found) < 1e-9:
        raise SizingError("a mismatch sample of the reference stays in its zero state")
    return found


def reference_currents(strips, strip_length, mirror, folder, kit="sky130A", jobs=5, cases=None):
    """Output A of the reference as drawn, and the drop across its resistor, at every corner
    point and resistor corner, or at `cases` alone.

    The strips' tc1 and tc2 are put back, which ngspice would drop. Returns two maps
    {(corner, temperature, resistor): A} and {(corner, temperature, resistor): V}.
    """
    reference = drawn_reference(strips, strip_length, mirror, kit)
    commands = (".control\nop\n" + ngspice.emit("ia", "i(VA)")
                + ngspice.emit("drop", "v(xreference.rs)") + ".endc\n.end\n")

    def case_run(corner, temperature, resistor):
        deck = reference_deck(reference, corner, temperature, kit, resistor=resistor,
                              tempered=True).replace(".end\n", commands)
        values = ngspice.run(deck, Path(folder) / f"reference_{corner}_{resistor}_{temperature}")
        if len(values.get("ia", [])) != 1 or len(values.get("drop", [])) != 1:
            raise SizingError(f"the reference at {corner} {temperature} C, resistor "
                              f"{resistor}, printed no output current or drop")
        current = values["ia"][0]
        if current < 1e-9:
            raise SizingError(f"the reference at {corner} {temperature} C, resistor "
                              f"{resistor}, gives {current:.3e} A: it stays in its zero state")
        return current, values["drop"][0]

    cases = all_cases() if cases is None else list(cases)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(cases, pool.map(lambda case: _run(case_run, *case), cases)))
    return ({key: value[0] for key, value in found.items()},
            {key: value[1] for key, value in found.items()})
