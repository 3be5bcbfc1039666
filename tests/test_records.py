import tomllib

from madra import records


def crossing_configuration():
    return tomllib.loads(records.configuration(records.CROSSINGS, samples=False))


def test_crossings_hold_both_process_skews():
    corners = {corner["name"]: corner for corner in crossing_configuration()["corner"]}
    sf, fs = corners["sf_cold"], corners["fs_hot"]
    assert (sf["process"], sf["vdd"], sf["temp"], sf["res"], sf["cap"]) == ("sf", 1.71, -40, "high", "high")
    assert (fs["process"], fs["vdd"], fs["temp"], fs["res"], fs["cap"]) == ("fs", 1.71, 85, "low", "low")
    assert sf["params"] == fs["params"] == records.PARAMS


def test_overrange_conversion_runs_with_the_conversion_cells():
    benches = {bench["name"]: bench for bench in crossing_configuration()["bench"]}
    overrange = benches["conversion_overrange"]
    assert overrange["command"] == "python3 -m madra.conversion --inputs overrange"
    assert overrange["cell"] == benches["conversion"]["cell"]
    assert benches["conversion"]["command"] == "python3 -m madra.conversion"
    assert "conversion_overrange" in records.CROSSING_BENCHES
