"""Check of the final decision d11 against the residue r10 that it was taken on."""

THRESHOLD_V = 0.2     # comparator thresholds, +-Vref/4 differential
# Largest |mean +- 3 sigma| of the two trip points over 20 mismatch samples of the comparator
# bench at ss_cold (make comparator-record): 39.4 mV, comp_hi.
TOLERANCE_V = 0.04


def expected_decision(residue_v):
    if residue_v > THRESHOLD_V:
        return 1
    if residue_v < -THRESHOLD_V:
        return -1
    return 0


def disagreements(residues_v, decisions, tolerance_v=TOLERANCE_V):
    """Indices where a decision differs from its residue's, with the residue clear of both thresholds."""
    if len(residues_v) != len(decisions):
        raise ValueError(f"{len(residues_v)} residues but {len(decisions)} decisions")
    wrong = []
    for index, (residue, decision) in enumerate(zip(residues_v, decisions)):
        if decision not in (-1, 0, 1):
            raise ValueError(f"decision {decision} is not -1, 0 or 1")
        near = min(abs(residue - THRESHOLD_V), abs(residue + THRESHOLD_V)) < tolerance_v
        if not near and decision != expected_decision(residue):
            wrong.append(index)
    return wrong
