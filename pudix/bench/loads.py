"""Held levels for the IP's own cells where the bench decks use them as the bias generator's loads."""

from pudix import spice

# The running ring's mean voltage on iring at 25 C, held at every temperature
RING_VOLTS = {"tt": 0.4331, "ss": 0.4559, "ff": 0.4156}


def ring_level(process):
    """The voltage at which a deck holds the V2I's iring pin."""
    if process not in RING_VOLTS:
        raise spice.SimulationError(f"no running ring voltage for process {process}")
    return RING_VOLTS[process]
