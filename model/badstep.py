"""Badstep's output from the doubler's charge balance, with its parameters from block runs."""

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path


class ModelError(ValueError):
    pass


SCALARS = ("vin", "swing", "f_clk", "c_fly", "c_par", "c_out", "t_dead")
CURVES = ("g_charge", "g_deliver", "drop_charge", "drop_deliver", "i_leak", "i_dead")


@dataclass(frozen=True)
class Curve:
    """A quantity against a voltage: the output's lead over the input, a gate drive or a drop.

    Between measured biases it is interpolated in log, so a current that grows e-fold every
    few tens of millivolts is followed exactly; beyond them the end slopes carry on. A single
    point is a constant, which may be zero (no loss) or infinite (no settling).
    """

    bias: tuple    # V, rising
    value: tuple

    def __post_init__(self):
        if len(self.bias) != len(self.value) or not self.bias:
            raise ModelError("a curve needs as many values as biases, and at least one")
        for number in (*self.bias, *self.value):
            if not isinstance(number, (int, float)) or isinstance(number, bool) or math.isnan(number):
                raise ModelError(f"curve holds a non-number {number!r}")
        if any(later <= earlier for earlier, later in zip(self.bias, self.bias[1:])):
            raise ModelError("curve biases must rise")
        if len(self.value) == 1:
            if self.value[0] < 0:
                raise ModelError("a constant curve must not be negative")
        elif not all(0 < value < math.inf for value in self.value):
            raise ModelError("a measured curve must be positive and finite at every bias")
        else:
            object.__setattr__(self, "_logs", tuple(math.log(value) for value in self.value))

    def __call__(self, lead):
        if len(self.value) == 1:
            return self.value[0]
        logs = self._logs
        index = 0
        while index < len(self.bias) - 2 and lead > self.bias[index + 1]:
            index += 1
        slope = (logs[index + 1] - logs[index]) / (self.bias[index + 1] - self.bias[index])
        return math.exp(logs[index] + slope * (lead - self.bias[index]))


@dataclass(frozen=True)
class Parameters:
    vin: float          # V, input
    swing: float        # V, bottom-plate swing
    f_clk: float        # Hz, trimmed clock
    c_fly: float        # F, flying capacitance of one phase
    c_par: float        # F, rest of a flying node's capacitance, which does not pump
    c_out: float        # F, output node with its load capacitor
    t_dead: float       # s, both-low time at each change of phase
    g_charge: Curve     # S, NMOS switch from VIN into a flying node, at the reference drop, against gate drive
    g_deliver: Curve    # S, PMOS switch from a flying node into VOUT, likewise
    drop_charge: Curve  # NMOS conductance at a drop over that at the reference drop, against drop (V)
    drop_deliver: Curve # PMOS likewise
    i_leak: Curve       # A, leakage and junction current lost from the high side, against VOUT - VIN
    i_dead: Curve       # A, drawn from VOUT while both plates are low, against VOUT - VIN

    def __post_init__(self):
        for name in SCALARS:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number: {value!r}")
            if value < 0 or (value == 0 and name not in ("c_par", "t_dead")):
                raise ModelError(f"{name} must be positive: {value!r}")
        for name in CURVES:
            if not isinstance(getattr(self, name), Curve):
                raise ModelError(f"{name} is not a curve")


@dataclass(frozen=True)
class Result:
    vout_mean: float     # V
    vout_least: float    # V, mean less half the ripple
    ripple: float        # V, peak to peak
    r_out: float         # ohm, open output less the mean, over the current drawn
    settling: float      # charge moved per half period over the fully settled charge
    i_leak: float        # A, at the solved output
    i_dead: float        # A, mean over a period
    iterations: int


STEPS = 200         # per half period
PERIODS = 200       # at most, to reach the periodic state
DAMPING = 0.5


def switch_conductance(curve, drop_law, drive, drop):
    """Large-signal conductance of a switch: its conductance at the reference drop for this gate
    drive, scaled by the drop law. Past the largest measured drop the current is held, as in
    weak inversion."""
    scale = drop_law(drop)
    if len(drop_law.bias) > 1 and drop > drop_law.bias[-1]:
        scale = drop_law.value[-1] * drop_law.bias[-1] / drop
    return curve(drive) * scale


def half_period(p, lead, deficit, excess):
    """Deficit of the recharging node under VIN and excess of the delivering node over VOUT, step by
    step over half a period. Each switch's gate is the other flying node, so its drive is
    lead + deficit + excess."""
    c_node = p.c_fly + p.c_par
    step = 0.5 / p.f_clk / STEPS
    trace = [(deficit, excess)]
    for _ in range(STEPS):
        drive = lead + deficit + excess
        charge = switch_conductance(p.g_charge, p.drop_charge, drive, deficit)
        deliver = switch_conductance(p.g_deliver, p.drop_deliver, drive, excess)
        deficit *= math.exp(-step * charge / c_node)
        excess *= math.exp(-step * deliver / c_node)
        trace.append((deficit, excess))
    return trace


def periodic_state(p, vout, tolerance=1e-12):
    """Half period in the periodic state at this output, as the trace of half_period.

    When a plate falls, its node drops from VOUT + excess to under VIN by the open-output gap less
    that excess; when the other rises, that node climbs from VIN - deficit to over VOUT likewise.
    """
    gap = open_output(p) - vout
    lead = vout - p.vin
    deficit = excess = gap
    for _ in range(PERIODS):
        trace = half_period(p, lead, deficit, excess)
        deficit_end, excess_end = trace[-1]
        following = (gap - excess_end, gap - deficit_end)
        if max(abs(following[0] - deficit), abs(following[1] - excess)) < tolerance:
            return trace
        deficit, excess = following
    raise ModelError(f"no periodic state at VOUT {vout:.4f} V in {PERIODS} half periods")


def output_ripple(p, trace, i_out):
    """Peak to peak output over a half period: each step's delivered charge lands at its start, and
    the load drains it over the step."""
    c_node = p.c_fly + p.c_par
    step = 0.5 / p.f_clk / STEPS
    level = peak = low = 0.0
    for (_, before), (_, after) in zip(trace, trace[1:]):
        level += c_node * (before - after) / p.c_out
        peak = max(peak, level)
        level -= i_out * step / p.c_out
        low = min(low, level)
    return peak - low


def open_output(p):
    return p.vin + p.swing * p.c_fly / (p.c_fly + p.c_par)


def solve(p, i_load, tolerance=1e-7, limit=200):
    """Average and least output at a load current, by fixed point on VOUT."""
    if not math.isfinite(i_load) or i_load < 0:
        raise ModelError(f"load current must be a finite non-negative number: {i_load!r}")
    c_node = p.c_fly + p.c_par
    v_open = open_output(p)
    slow_switching = 1 / (2 * p.f_clk * c_node)

    vout = v_open - slow_switching * i_load
    for iteration in range(1, limit + 1):
        lead = vout - p.vin
        if lead <= 0:
            raise ModelError(f"no output above the input (VOUT {vout:.4f} V at iteration {iteration})")

        # output resistance: slow-switching limit, raised where the switches do not settle
        gap = v_open - vout
        if gap > 0:
            trace = periodic_state(p, vout)
            moved = c_node * (trace[0][1] - trace[-1][1])
            r_out = gap / (2 * p.f_clk * moved)
        else:
            trace, r_out = None, slow_switching

        # losses: high-side leakage, and the PMOS pair back into the recharging node while both plates are low
        i_leak = p.i_leak(lead)
        i_dead = p.i_dead(lead) * p.t_dead * p.f_clk

        update = v_open - r_out * (i_load + i_leak + i_dead)
        if abs(update - vout) < tolerance:
            vout = update
            break
        vout += DAMPING * (update - vout)
    else:
        raise ModelError(f"fixed point did not settle in {limit} iterations")

    # ripple: each half period's charge arrives as the PMOS settles, and the load drains it throughout
    i_out = i_load + i_leak
    ripple = output_ripple(p, trace, i_out) if trace else i_out / (2 * p.f_clk * p.c_out)
    return Result(vout_mean=vout, vout_least=vout - ripple / 2, ripple=ripple, r_out=r_out,
                  settling=slow_switching / r_out, i_leak=i_leak, i_dead=i_dead, iterations=iteration)


# SECOND STAGE


@dataclass(frozen=True)
class Chain:
    first: Result
    second: Result       # solved with its input at VOUT
    vout: float          # V, first stage's mean output
    vout2_mean: float    # V
    vout2_least: float   # V, mean less half the ripple
    i_in2: float         # A, drawn from VOUT by the second stage, load of the first
    iterations: int


def solve_chain(first, second, i_load, i_input=0.0, tolerance=1e-7, limit=50):
    """Both stages at a load current on VOUT2, by fixed point on VOUT.

    The second stage's curves are against VOUT2 - VOUT, so it is solved with its input moved to
    VOUT. Its dead-time current is drawn from VOUT2 and returns there within the period, so only
    its leakage and i_input (the input pair's wells, less what its off device returns) load VOUT on top of the load itself.
    """
    for name, p in (("first", first), ("second", second)):
        if not isinstance(p, Parameters):
            raise ModelError(f"{name} stage is not a Parameters: {p!r}")
    for name, current in (("load", i_load), ("input", i_input)):
        if not isinstance(current, (int, float)) or isinstance(current, bool) or not math.isfinite(current):
            raise ModelError(f"{name} current must be a finite number: {current!r}")
    if i_load < 0:
        raise ModelError(f"load current must not be negative: {i_load!r}")

    # the input pair's off device leaks from the high node back into VOUT, so i_input may be negative
    vout = solve(first, max(i_load + i_input, 0.0)).vout_mean
    for iteration in range(1, limit + 1):
        upper = solve(dataclasses.replace(second, vin=vout), i_load)
        i_in2 = i_load + upper.i_leak + i_input
        if i_in2 < 0:
            raise ModelError(f"the second stage would feed VOUT ({i_in2:.3g} A)")
        lower = solve(first, i_in2)
        settled = abs(lower.vout_mean - vout) < tolerance
        vout = lower.vout_mean
        if settled:
            break
    else:
        raise ModelError(f"VOUT between the stages did not settle in {limit} iterations")

    # second stage once more at the settled VOUT
    upper = solve(dataclasses.replace(second, vin=vout), i_load)
    return Chain(first=lower, second=upper, vout=vout, vout2_mean=upper.vout_mean,
                 vout2_least=upper.vout_least, i_in2=i_in2, iterations=iteration)


# PARAMETER FILES


def to_dict(p):
    out = {name: getattr(p, name) for name in SCALARS}
    for name in CURVES:
        curve = getattr(p, name)
        out[name] = {"bias": list(curve.bias), "value": list(curve.value)}
    return out


def from_dict(data):
    if not isinstance(data, dict):
        raise ModelError("parameters must be a mapping")
    missing = [name for name in SCALARS + CURVES if name not in data]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(data) - set(SCALARS + CURVES))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    curves = {}
    for name in CURVES:
        entry = data[name]
        if not isinstance(entry, dict) or set(entry) != {"bias", "value"}:
            raise ModelError(f"{name} must hold exactly bias and value")
        if not isinstance(entry["bias"], list) or not isinstance(entry["value"], list):
            raise ModelError(f"{name}: bias and value must be lists")
        curves[name] = Curve(tuple(entry["bias"]), tuple(entry["value"]))
    return Parameters(**{name: data[name] for name in SCALARS}, **curves)


def save(p, path):
    Path(path).write_text(json.dumps(to_dict(p), indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    return from_dict(data)
