import math

import pytest

import trim

# coarse field of 2 bits (steps of 4x) over a fine field of 3 bits (steps of 1.2x, range 3.6x):
# each coarse step is bridged by the fine range but the raw word is not monotonic
FIELDS = (trim.Field("coarse", (4, 3)), trim.Field("fine", (2, 1, 0)))


def table(fastest_hz, coarse_step=4.0, fine_step=1.2):
    def frequency(code):
        coarse = (code >> 4 & 1) * 2 + (code >> 3 & 1)
        fine = (code >> 2 & 1) * 4 + (code >> 1 & 1) * 2 + (code & 1)
        return fastest_hz / coarse_step ** coarse / fine_step ** fine
    return frequency


def probe_of(frequency, calls=None):
    def probe(code):
        if calls is not None:
            calls.append(code)
        return trim.Probe(frequency(code))
    return probe


def all_codes():
    return [trim.code_of(FIELDS, (c, f)) for c in range(4) for f in range(8)]


def test_code_of_places_bits_on_pins():
    assert trim.code_of(FIELDS, (0, 0)) == 0
    assert trim.code_of(FIELDS, (2, 0)) == 1 << 4
    assert trim.code_of(FIELDS, (1, 4)) == (1 << 3) | (1 << 2)
    with pytest.raises(ValueError):
        trim.code_of(FIELDS, (4, 0))


@pytest.mark.parametrize("fastest", [40e3, 90e3, 150e3, 300e3])
def test_search_finds_nearest_code(fastest):
    frequency = table(fastest)
    result = trim.search(FIELDS, probe_of(frequency), 5e3)
    best = min(all_codes(), key=lambda code: abs(math.log(frequency(code) / 5e3)))
    assert result.flag == ""
    assert abs(math.log(result.f_hz / 5e3)) <= abs(math.log(frequency(best) / 5e3)) + 1e-9
    assert result.f_hz == pytest.approx(frequency(result.code))


def test_search_picks_nearer_neighbour_in_both_orders():
    # slowest code at or above target is 5.9 kHz and the next is 4.4 kHz: the lower one is nearer
    steps = {0: 12e3, 1: 5.9e3, 2: 4.4e3, 3: 3e3}
    fields = (trim.Field("fine", (1, 0)),)
    result = trim.search(fields, lambda code: trim.Probe(steps[code]), 5e3)
    assert result.code == 2
    # now 5.2 kHz and 3.9 kHz: the upper one is nearer
    steps = {0: 12e3, 1: 5.2e3, 2: 3.9e3, 3: 3e3}
    result = trim.search(fields, lambda code: trim.Probe(steps[code]), 5e3)
    assert result.code == 1


def test_target_above_range_returns_fastest_and_flag():
    result = trim.search(FIELDS, probe_of(table(3e3)), 5e3)
    assert result.code == trim.fastest_code(FIELDS) == 0
    assert result.flag == "above_range"
    assert result.f_hz == pytest.approx(3e3)


def test_target_below_range_returns_slowest_and_flag():
    result = trim.search(FIELDS, probe_of(table(5e6)), 5e3)
    assert result.code == trim.code_of(FIELDS, (3, 7))
    assert result.flag == "below_range"


def test_bounded_probe_counts_as_too_slow():
    frequency = table(90e3)

    def probe(code):
        f = frequency(code)
        # very slow codes show fewer than two periods: only an upper bound comes back
        return trim.Probe(6e3, bounded=True) if f < 3e3 else trim.Probe(f)

    result = trim.search(FIELDS, probe, 5e3)
    assert not result.bounded
    assert result.f_hz == pytest.approx(frequency(result.code))


def test_probe_count_is_bounded():
    calls = []
    trim.search(FIELDS, probe_of(table(90e3), calls), 5e3)
    assert len(set(calls)) <= 1 + 5 + 1


def test_garbled_probe_fails():
    with pytest.raises(ValueError):
        trim.search(FIELDS, lambda code: None, 5e3)
    with pytest.raises(ValueError):
        trim.search(FIELDS, lambda code: trim.Probe(float("nan")), 5e3)


# drive field that speeds the ring when its pins are set, over a load field that slows it
MIXED = (trim.Field("drive", (1, 0), speeds=True), trim.Field("load", (4, 3, 2)))


def mixed_frequency(code):
    drive = (code >> 1 & 1) * 2 + (code & 1)
    load = (code >> 4 & 1) * 4 + (code >> 3 & 1) * 2 + (code >> 2 & 1)
    return 2e3 * 3.0 ** drive / 1.2 ** load


def test_speeding_field_starts_with_its_pins_set():
    assert trim.fastest_code(MIXED) == 0b00011
    assert trim.slowest_code(MIXED) == 0b11100
    assert mixed_frequency(trim.fastest_code(MIXED)) > mixed_frequency(trim.slowest_code(MIXED))


def test_search_with_a_speeding_field():
    result = trim.search(MIXED, lambda code: trim.Probe(mixed_frequency(code)), 5e3)
    codes = range(32)
    best = min(codes, key=lambda code: abs(math.log(mixed_frequency(code) / 5e3)))
    assert result.flag == ""
    assert abs(math.log(result.f_hz / 5e3)) <= abs(math.log(mixed_frequency(best) / 5e3)) + 1e-9


def test_speeding_field_out_of_range_flags():
    slow = trim.search(MIXED, lambda code: trim.Probe(mixed_frequency(code) / 100), 5e3)
    assert slow.flag == "above_range" and slow.code == trim.fastest_code(MIXED)
    fast = trim.search(MIXED, lambda code: trim.Probe(mixed_frequency(code) * 100), 5e3)
    assert fast.flag == "below_range" and fast.code == trim.slowest_code(MIXED)
