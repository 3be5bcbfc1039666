"""Converter power: the supply's share from ngspice plus the logic's share from OpenSTA."""


# A converter that draws less than this is not running, so such a reading is not its load current.
LEAST_LOAD_A = 1e-6


def supply_power_mw(vdd, average_current_a):
    """Power from the supply; ngspice reports a source's current flowing into its + node, so it is negative."""
    if average_current_a > 0:
        raise ValueError(f"the supply sinks {average_current_a} A on average, so its sign or node is wrong")
    if -average_current_a < LEAST_LOAD_A:
        raise ValueError(f"the supply delivers {-average_current_a} A, which is no load current")
    return vdd * -average_current_a * 1e3


def total_power_mw(supply_mw, logic_mw):
    if supply_mw < 0 or logic_mw < 0:
        raise ValueError("a power share is negative")
    return supply_mw + logic_mw
