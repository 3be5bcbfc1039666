"""Reader of the text log that the logic writes during a co-simulation."""

import math
from dataclasses import dataclass, field


@dataclass
class Conversion:
    time_ns: float
    code: int
    decisions: list
    unquantized_lsb: float


@dataclass
class LogicLog:
    starts: list = field(default_factory=list)
    conversions: list = field(default_factory=list)
    calibrations: list = field(default_factory=list)
    ready: list = field(default_factory=list)
    ratio_error_a: float = None
    ratio_error_b: float = None
    offset_lsb: float = None


def finite(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {word}")
    return value


def read(path):
    """Every line must parse; an unknown or short line is an error, never skipped.

    Times never go back. The synchronised ready changes on every ready line, and it must be
    high for a code or a calibration result, each of which follows a calibrate line."""
    log = LogicLog()
    last_time = -math.inf
    finished = 0
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"no logic log: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("start", "code", "calibrate", "ready") and len(words) >= 2:
                now = finite(words[1])
                if now < last_time:
                    raise ValueError("the time goes back")
                last_time = now
            ready_high = bool(log.ready) and log.ready[-1][1] == 1
            if words[0] in ("code", "cal") and not ready_high:
                raise ValueError("a result while the synchronised ready is not high")
            if words[0] == "start" and len(words) == 2:
                log.starts.append(now)
            elif words[0] == "calibrate" and len(words) == 2:
                log.calibrations.append(now)
            elif words[0] == "ready" and len(words) == 3 and words[2] in ("0", "1"):
                level = int(words[2])
                if log.ready and log.ready[-1][1] == level:
                    raise ValueError("the synchronised ready does not change")
                log.ready.append((now, level))
            elif words[0] == "code" and len(words) == 16 and words[14] == "unquantized":
                decisions = [int(word) for word in words[3:14]]
                if any(d not in (-1, 0, 1) for d in decisions):
                    raise ValueError("a decision is not -1, 0 or 1")
                code = int(words[2])
                if not 0 <= code <= 1023:
                    raise ValueError("code out of range")
                unquantized = finite(words[15])
                if code != min(max(math.floor(unquantized), 0), 1023):
                    raise ValueError("the code is not the floor of its unquantized level")
                log.conversions.append(Conversion(now, code, decisions, unquantized))
            elif words[0] == "cal" and len(words) == 7 and words[1::2] == ["a_a", "a_b", "offset_lsb"]:
                finished += 1
                if finished > len(log.calibrations):
                    raise ValueError("a calibration result with no calibrate line before it")
                log.ratio_error_a, log.ratio_error_b, log.offset_lsb = (finite(word) for word in words[2::2])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}: {line!r}") from None
    return log
