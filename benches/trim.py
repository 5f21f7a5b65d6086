"""Trim-word search: field by field from the fastest code, each field monotonic in frequency."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Field:
    name: str
    pins: tuple            # trim pin indices, most significant first
    speeds: bool = False   # a set pin speeds the ring (drive legs) rather than slowing it (load units)

    def pin_value(self, value):
        """Pin levels for a field value; value 0 is always the field's fastest setting."""
        top = (1 << len(self.pins)) - 1
        return top - value if self.speeds else value


@dataclass
class Probe:
    f_hz: float
    bounded: bool = False   # f_hz is only an upper bound (fewer than two periods seen)


@dataclass
class Result:
    code: int
    f_hz: float
    bounded: bool
    flag: str                       # "", "above_range" (target faster than the fastest code)
                                    # or "below_range" (target slower than the slowest code)
    probes: list = field(default_factory=list)


def code_of(fields, values):
    """Trim word from per-field values; bit i of the word is pin TRIMi."""
    word = 0
    for trim_field, value in zip(fields, values):
        width = len(trim_field.pins)
        if not 0 <= value < 1 << width:
            raise ValueError(f"value {value} does not fit field {trim_field.name}")
        value = trim_field.pin_value(value)
        for position, pin in enumerate(trim_field.pins):
            if value >> (width - 1 - position) & 1:
                word |= 1 << pin
    return word


def _reaches(probe, target):
    # a bounded probe is slower than its bound, so it reaches the target only if it was measured
    return not probe.bounded and probe.f_hz >= target


def fastest_code(fields):
    return code_of(fields, [0] * len(fields))


def slowest_code(fields):
    return code_of(fields, [(1 << len(f.pins)) - 1 for f in fields])


def search(fields, probe, target_hz):
    """Slowest code that still reaches the target, then the nearer of it and the next slower code.

    probe(code) runs one short simulation and returns a Probe. Fields go coarse first; within
    a field the bits are set from the most significant down, with every finer field at its
    fastest value, which stays correct when a coarse step is larger than the finer range.
    """
    if not fields:
        raise ValueError("no trim fields")
    seen = {}

    def run(code):
        if code not in seen:
            result = probe(code)
            if not isinstance(result, Probe) or not result.f_hz > 0:
                raise ValueError(f"probe of code {code} gave no frequency")
            seen[code] = result
        return seen[code]

    values = [0] * len(fields)
    fastest = run(code_of(fields, values))
    if not _reaches(fastest, target_hz):
        return Result(code_of(fields, values), fastest.f_hz, fastest.bounded, "above_range", list(seen.items()))

    for index, trim_field in enumerate(fields):
        width = len(trim_field.pins)
        for bit in reversed(range(width)):
            trial = values.copy()
            trial[index] |= 1 << bit
            if _reaches(run(code_of(fields, trial)), target_hz):
                values = trial

    code = code_of(fields, values)
    chosen = run(code)
    slowest = [(1 << len(f.pins)) - 1 for f in fields]
    if values == slowest:
        return Result(code, chosen.f_hz, chosen.bounded, "below_range", list(seen.items()))

    # nearest neighbour on the slow side: one step of the finest field, carried into coarser ones
    slower = next_slower(fields, values)
    other = run(code_of(fields, slower))
    if not other.bounded and target_hz / other.f_hz < chosen.f_hz / target_hz:
        code, chosen = code_of(fields, slower), other
    return Result(code, chosen.f_hz, chosen.bounded, "", list(seen.items()))


def next_slower(fields, values):
    """Finest field one step slower; a full fine field wraps to zero and carries a coarse step."""
    values = values.copy()
    for index in reversed(range(len(fields))):
        top = (1 << len(fields[index].pins)) - 1
        if values[index] < top:
            values[index] += 1
            return values
        values[index] = 0
    raise ValueError("no slower code")
