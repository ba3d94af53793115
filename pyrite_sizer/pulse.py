"""Idealised port waveform of the transmitter, from which the sizing model takes its fc.

Eight windows of one stage delay each, of alternating sign and weighted amplitude, pass a
first-order RC, so every edge settles as 1 - exp(-t / tau). The spectrum code of the benches then
reads fc from this waveform exactly as it does from a simulated pulse.
"""
import math
from dataclasses import dataclass

import numpy as np

from . import devices, kit, spectrum

WINDOWS = 8
TAU_PS = 20.0
STEP_PS = 0.25
T_FALL = 1e-9

# first window's start after the clock's falling edge begins, about the input buffer's delay
START_PS = 50.0

# peak port voltage of the widest window, as a fraction of VDD; fc does not depend on it
SWING = 0.2

# grid margin beyond the spectrum's window on each side
MARGIN = 0.1e-9


class PulseError(ValueError):
    pass


def window_weights(weights):
    """The eight window weights: four mirrored about the middle, or all eight as given."""
    try:
        values = [float(w) for w in weights]
    except (TypeError, ValueError):
        raise PulseError(f"weights {weights!r} are not a list of numbers") from None
    if len(values) == WINDOWS // 2:
        values = values + values[::-1]
    if len(values) != WINDOWS:
        raise PulseError(f"{len(values)} weights, expected {WINDOWS // 2} or {WINDOWS}")
    if not all(math.isfinite(w) and 0 < w <= 1 for w in values):
        raise PulseError(f"weights {values} must lie in (0, 1], fractions of the widest stack")
    return np.array(values)


def edges(t_stage_ps, weights, vdd, t_fall=T_FALL, start_ps=START_PS, swing=SWING):
    """Times and heights of the nine steps that bound the eight windows."""
    t_stage = float(t_stage_ps)
    if not (math.isfinite(t_stage) and t_stage > 0):
        raise PulseError(f"t_stage {t_stage_ps!r} ps is not a positive number")
    if not (math.isfinite(vdd) and vdd > 0):
        raise PulseError(f"vdd {vdd!r} is not a positive number")
    signs = (-1.0) ** np.arange(WINDOWS)
    levels = swing * vdd * signs * window_weights(weights)
    heights = np.diff(np.concatenate(([0.0], levels, [0.0])))
    times = t_fall + (start_ps + t_stage * np.arange(WINDOWS + 1)) * 1e-12
    return times, heights


def model_pulse(t_stage_ps, weights, vdd, t_fall=T_FALL, tau_ps=TAU_PS, start_ps=START_PS,
                step_ps=STEP_PS, swing=SWING):
    """Time and port voltage of the idealised pulse, on a uniform grid around the spectrum's window."""
    if not (math.isfinite(tau_ps) and tau_ps >= 0):
        raise PulseError(f"tau {tau_ps!r} ps is not a number of zero or more")
    times, heights = edges(t_stage_ps, weights, vdd, t_fall, start_ps, swing)
    start, stop = spectrum.window_bounds(t_fall)
    step = step_ps * 1e-12
    time = np.arange(start - MARGIN, stop + MARGIN + step / 2, step)

    voltage = np.zeros_like(time)
    tau = tau_ps * 1e-12
    for at, height in zip(times, heights):
        after = time >= at
        if tau > 0:
            voltage[after] += height * (1 - np.exp(-(time[after] - at) / tau))
        else:
            voltage[after] += height
    return time, voltage


def model_fc(t_stage_ps, weights, vdd, t_fall=T_FALL, **options):
    """Spectral fc in GHz of the idealised pulse, by the benches' own spectrum code."""
    time, voltage = model_pulse(t_stage_ps, weights, vdd, t_fall, **options)
    return spectrum.summary(time, voltage, t_fall, source=f"model pulse at t_stage {float(t_stage_ps):g} ps")["fc_ghz"]


# the bridge

# at 2 ps the legs' 50 ohm time constant of about 5 ps still resolves: fc, vpp and psd_gps moved by under
# 0.2 % against 1 ps at two tt points
BRIDGE_STEP_PS = 2.0
BRIDGE_TAIL_PS = 200.0
BRIDGE_LEAD_PS = 20.0

# S0's falling crossing after the clock's mid-edge, about the input buffer's delay with the 1 ns clock edge
# (180 ps at tt on the schematic transmitter); it only places the pulse inside the spectrum's window
S0_DELAY_PS = 180.0

# idle level of both legs, where the diode devices leave them with no static current
IDLE_V = 0.2

LOAD_OHM = 50.0
LEG_CAP_F = 150e-15

# inverters of a tap driver, as (output node, PMOS, NMOS, pass gate) in the order the edge passes them;
# T comes through n1, n2, n3, a1, a2 and C through n1, n2, n3, the pass gate to b1, b2
T_PATH = ("MP1", "MN1"), ("MP2", "MN2"), ("MP3", "MN3"), ("MPA1", "MNA1"), ("MPA2", "MNA2"), ("MPT", "MNT")
C_PATH = ("MP1", "MN1"), ("MP2", "MN2"), ("MP3", "MN3"), ("MPG", "MNG"), ("MPB1", "MNB1"), ("MPC", "MNC")


@dataclass
class Drivers:
    """Timing and charge of one tap driver at one corner, in s and C."""
    t_delay: float
    c_delay: float
    t_ramp: float
    c_ramp: float
    charge: float


@dataclass
class Pulses:
    """Port waveforms of a set of pulses on one time grid, and what the bridge drew from VDD."""
    time: np.ndarray
    port: np.ndarray
    bridge_charge: np.ndarray
    drivers: Drivers
    supply: np.ndarray = None


def _devices(tables, cell):
    return {name: devices.device(tables, size) for name, size in cell.items()}


def _rail(dev, vdd):
    return 0.0 if dev.kind == "nmos" else vdd


def _mid(dev, vdd, name):
    """A capacitance of the device at VGS = VDS = VDD / 2, in F."""
    return float(np.sum(dev.rail_operating(vdd / 2, vdd / 2, _rail(dev, vdd), (name,))[0]))


def gate_cap(dev, vdd):
    return _mid(dev, vdd, "cgg")


def drain_cap(dev, vdd):
    """Drain capacitance without the junction."""
    return _mid(dev, vdd, "drain")


def on_current(dev, vdd):
    """Current at VGS = VDD and VDS = VDD / 2."""
    gate = vdd if dev.kind == "nmos" else 0.0
    return float(np.sum(dev.rail_operating(gate, vdd / 2, _rail(dev, vdd), ("id",))[0]))


def rail_current(dev, vg, vd, rail):
    """Current of a device whose source and body sit on a rail, positive when it pulls the drain to the rail."""
    return dev.rail_operating(vg, vd, rail, ("id",))[0]


def driver_timing(tables, cell, vdd, t_load, c_load, tap_ramp):
    """Delays from the tap's falling crossing to T's falling and C's rising crossing, their ramps, and the
    charge that one driver draws from VDD over a period (each node charged once, no crossover current).

    Each inverter takes C (VDD / 2) / I plus a quarter of its input's ramp to its crossing, and C VDD / I
    plus a quarter of its input's ramp for its own ramp, with I the pulling device's current at VGS = VDD and
    VDS = VDD / 2. t_load and c_load are the bridge's gate capacitance on T and C in F.
    """
    d = _devices(tables, cell)
    on = {name: on_current(dev, vdd) for name, dev in d.items()}

    def gates(*names):
        return sum(gate_cap(d[name], vdd) for name in names)

    # a drain's gate-drain capacitance counts twice, as its gate swings the other way (the Miller effect)
    def drains(*names):
        return sum(drain_cap(d[name], vdd) + _mid(d[name], vdd, "cgd") for name in names)

    nodes = {
        "n1": drains("MP1", "MN1") + gates("MP2", "MN2"),
        "n2": drains("MP2", "MN2") + gates("MP3", "MN3"),
        "n3": drains("MP3", "MN3") + gates("MPA1", "MNA1") + drains("MPG", "MNG"),
        "a1": drains("MPA1", "MNA1") + gates("MPA2", "MNA2"),
        "a2": drains("MPA2", "MNA2", "MPXA", "MNXA") + gates("MPXB", "MNXB", "MPT", "MNT"),
        "T": drains("MPT", "MNT") + t_load,
        "b1": drains("MPG", "MNG") + gates("MPB1", "MNB1"),
        "b2": drains("MPB1", "MNB1", "MPXB", "MNXB") + gates("MPXA", "MNXA", "MPC", "MNC"),
        "C": drains("MPC", "MNC") + c_load,
    }

    def path(stages, names):
        delay, ramp = 0.0, tap_ramp
        for k, ((pmos, nmos), node) in enumerate(zip(stages, names)):
            # a falling tap makes n1 rise; the pulling device alternates along the chain
            rising = k % 2 == 0
            current = on[pmos] if rising else on[nmos]
            if pmos == "MPG":
                current = on["MPG"] + on["MNG"]
                rising = not rising
            delay += nodes[node] * vdd / 2 / current + ramp / 4
            ramp = nodes[node] * vdd / current + ramp / 4
        return delay, ramp

    t_delay, t_ramp = path(T_PATH, ("n1", "n2", "n3", "a1", "a2", "T"))
    c_delay, c_ramp = path(C_PATH, ("n1", "n2", "n3", "b1", "b2", "C"))
    return Drivers(t_delay, c_delay, t_ramp, c_ramp, sum(nodes.values()) * vdd)


@dataclass
class Supply:
    """VDD's network in the benches: a bond wire in VDD and one in VSS, and the on-chip capacitor
    (capacitance in F) with the on-resistance of its damping device (ohm) in series."""
    wire_henry: float
    wire_ohm: float
    capacitance: float
    damping: float


# the benches' bond wire, in each of VDD and VSS
BOND_HENRY = 1e-9
BOND_OHM = 0.1


def supply_network(tables, design, vdd):
    """The supply of the bridge and its drivers: MCDD's gate capacitance in inversion and MRDD's
    resistance near VDS = 0, both from the tables at their bias."""
    top = design["cell"]["uwb_tx"]
    capacitor = devices.device(tables, top["MCDD"])
    damping = devices.device(tables, top["MRDD"])
    capacitance = float(np.sum(capacitor.rail_operating(vdd, 0.0, 0.0, ("cgg",))[0]))
    small = 0.02
    current = float(np.sum(damping.rail_operating(vdd, small, 0.0, ("id",))[0]))
    return Supply(BOND_HENRY, BOND_OHM, capacitance, small / current)


def driver_speed(tables, cell, vdd, points=13):
    """A driver's speed against its supply, as (supply, rate): the rate is 1 at VDD and scales as
    I(V) / V of the final NMOS, since each inverter's delay goes as C V / I."""
    final = devices.device(tables, cell["MNT"])
    supplies = np.linspace(0.5 * vdd, 1.1 * vdd, points)
    currents = np.array([float(np.sum(final.rail_operating(v, v / 2, 0.0, ("id",))[0])) for v in supplies])
    nominal = float(np.sum(final.rail_operating(vdd, vdd / 2, 0.0, ("id",))[0]))
    return supplies, currents / supplies / (nominal / vdd)


def stack_widths(bridge):
    """PMOS and NMOS widths of the eight windows' stacks, in um."""
    weights = window_weights(bridge["weights"])
    return float(bridge["unit_wp"]) * weights, float(bridge["unit_wn"]) * weights


def _edge(time, at, ramp, vdd, falling):
    """A linear edge centred on at, from one rail to the other over ramp."""
    share = np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    return vdd * (1 - share) if falling else vdd * share


def bridge_pulses(tables, design, vdd, t_stage_ps, tap_ramp_ps=40.0, supply_slope=0.0):
    """Port waveforms of the transmitter for each t_stage, from the bridge's stacks into the port load.

    The taps fall t_stage apart; each driver turns its tap into a falling T and a rising C. Window k
    conducts through a PMOS stack gated by T(k-1) and C(k) and an NMOS stack gated by C(k-1) and T(k), into
    opposite legs; each stack counts as one device of twice the length with the weaker of its two gates.
    The legs carry 150 fF each, the diode devices and the stacks' drains, with 50 ohm between them.
    VDD reaches the bridge and its drivers through the benches' bond wires and the on-chip capacitor, so
    the supply sags with the pulse's current, the stacks pull up to the sagging supply, and each driver's
    delay stretches as its supply falls. The line shares the on-chip VSS, whose bond wire lifts it with
    the pulse's current; supply_slope is the line's relative change of t_stage per volt that its supply
    loses (one value or one for each t_stage), so the later taps slow down with the bounce.
    """
    t_stage = np.atleast_1d(np.asarray(t_stage_ps, dtype=float)) * 1e-12
    if not np.all(np.isfinite(t_stage) & (t_stage > 0)):
        raise PulseError(f"t_stage {t_stage_ps!r} ps must be positive numbers")
    bridge = design["bridge"]
    wp, wn = stack_widths(bridge)
    length = 2 * float(bridge["l"])
    finger = float(bridge["finger"])
    pmos = devices.Device("pmos", wp.reshape(8, 1), devices.table_slice(tables[kit.PMOS], length, finger))
    nmos = devices.Device("nmos", wn.reshape(8, 1), devices.table_slice(tables[kit.NMOS], length, finger))
    own = design["cell"]["uwb_bridge"]
    diode = devices.device(tables, own["MDP"])

    # gate loads: T(k) drives PMOS A of window k+1 and NMOS B of window k, C(k) PMOS B of window k and
    # NMOS A of window k+1; the timing takes the heaviest, the charge each driver's own
    single = {"pmos": devices.device(tables, {"type": "pmos", "w": 1.0, "l": float(bridge["l"]), "ng": 1}),
              "nmos": devices.device(tables, {"type": "nmos", "w": 1.0, "l": float(bridge["l"]), "ng": 1})}
    cg_p, cg_n = gate_cap(single["pmos"], vdd), gate_cap(single["nmos"], vdd)
    next_p, this_n = np.append(wp, 0.0), np.insert(wn, 0, 0.0)
    this_p, next_n = np.insert(wp, 0, 0.0), np.append(wn, 0.0)
    t_loads = next_p * cg_p + this_n * cg_n
    c_loads = this_p * cg_p + next_n * cg_n
    drivers = driver_timing(tables, design["cell"]["uwb_tapdrv"], vdd, float(t_loads.max()), float(c_loads.max()),
                            tap_ramp_ps * 1e-12)
    heaviest = float(t_loads.max() + c_loads.max())
    drivers.charge = 9 * drivers.charge + (float(t_loads.sum() + c_loads.sum()) - 9 * heaviest) * vdd

    # legs: each carries the drains of four PMOS and four NMOS stacks
    cd_p, cd_n = drain_cap(single["pmos"], vdd), drain_cap(single["nmos"], vdd)
    leg_cap = LEG_CAP_F + (wp.sum() * cd_p + wn.sum() * cd_n) / 2 + drain_cap(diode, vdd) + gate_cap(diode, vdd)

    # the supply as the benches feed it: VDD and VSS each through a bond wire, MCDD in series with MRDD on chip
    supply = supply_network(tables, design, vdd)
    speed = driver_speed(tables, design["cell"]["uwb_tapdrv"], vdd)
    edge_charge = drivers.charge / 9 / 2

    # about half the drivers' nodes and gate loads sit at VDD through a conducting PMOS at any time, and
    # they hold the supply node over the few picoseconds before the capacitor's branch takes over
    node_cap = drivers.charge / vdd / 2

    # time grid from the clock's mid-edge; nothing conducts before the first driver's edge begins
    t0 = S0_DELAY_PS * 1e-12
    dt = BRIDGE_STEP_PS * 1e-12
    first = t0 + min(drivers.t_delay - drivers.t_ramp / 2, drivers.c_delay - drivers.c_ramp / 2)
    stop = t0 + 8 * float(t_stage.max()) + max(drivers.t_delay, drivers.c_delay) + BRIDGE_TAIL_PS * 1e-12
    time = np.arange(first - BRIDGE_LEAD_PS * 1e-12, stop, dt)
    taps = t0 + np.arange(9).reshape(9, 1) * t_stage

    up = np.array([1, 0, 1, 0, 1, 0, 1, 0], dtype=bool).reshape(8, 1)
    vp = np.full(t_stage.shape, IDLE_V)
    vn = np.full(t_stage.shape, IDLE_V)
    port = np.empty((time.size,) + t_stage.shape)
    sagging = np.empty((time.size,) + t_stage.shape)
    drawn = np.zeros(t_stage.shape)

    # each driver's progress along its delay, 1 at its output's crossing; it runs slower on a sagging supply.
    # The grid starts after the first taps have fallen, so their drivers start partway on.
    elapsed = np.maximum(time[0] - taps, 0.0)
    position = np.full(t_stage.shape, time[0] - t0)
    slope = np.broadcast_to(np.asarray(supply_slope, dtype=float), t_stage.shape)
    progress_t = elapsed / drivers.t_delay
    progress_c = elapsed / drivers.c_delay
    wire = np.zeros(t_stage.shape)
    held = np.full(t_stage.shape, vdd)
    chip = np.full(t_stage.shape, vdd)
    for n, now in enumerate(time):
        started = position >= taps - t0
        rate = np.interp(chip, speed[0], speed[1])
        progress_t = progress_t + np.where(started, rate * dt / drivers.t_delay, 0.0)
        progress_c = progress_c + np.where(started, rate * dt / drivers.c_delay, 0.0)
        share_t = np.clip((progress_t - 1) * drivers.t_delay / drivers.t_ramp + 0.5, 0.0, 1.0)
        share_c = np.clip((progress_c - 1) * drivers.c_delay / drivers.c_ramp + 0.5, 0.0, 1.0)
        t_gate = chip * (1 - share_t)
        c_gate = chip * share_c
        gate_p = np.maximum(t_gate[:-1], c_gate[1:])
        gate_n = np.minimum(c_gate[:-1], t_gate[1:])
        high = np.where(up, vp, vn)
        low = np.where(up, vn, vp)
        i_up = rail_current(pmos, gate_p, high, chip)
        i_down = rail_current(nmos, gate_n, low, 0.0)
        into_p = np.where(up, i_up, -i_down).sum(axis=0) - rail_current(diode, vp, vp, 0.0)
        into_n = np.where(up, -i_down, i_up).sum(axis=0) - rail_current(diode, vn, vn, 0.0)
        across = (vp - vn) / LOAD_OHM
        vp = vp + (into_p - across) * dt / leg_cap
        vn = vn + (into_n + across) * dt / leg_cap

        # the supply: the bond wires and the capacitor's branch feed the load and the nodes held at VDD
        switching = ((progress_t > 0) & (progress_t < 1)).sum(axis=0) * edge_charge / drivers.t_delay
        load = i_up.sum(axis=0) + switching
        branch = (held - chip) / supply.damping
        chip = chip + (wire + branch - load) * dt / node_cap
        change = (vdd - 2 * supply.wire_ohm * wire - chip) / (2 * supply.wire_henry)
        bounce = supply.wire_ohm * wire + supply.wire_henry * change
        position = position + dt / (1 + slope * bounce)
        wire = wire + change * dt
        held = held - branch * dt / supply.capacitance

        drawn = drawn + i_up.sum(axis=0) * dt
        port[n] = vp - vn
        sagging[n] = chip

    # idle before and after, on the spectrum's whole window
    middle = T_FALL + 0.5e-9
    start, end = spectrum.window_bounds(middle)
    before = np.arange(start - MARGIN, middle + time[0], dt)
    after = np.arange(middle + time[-1] + dt, end + MARGIN, dt)
    whole = np.concatenate([before, middle + time, after])
    idle = np.zeros((before.size,) + t_stage.shape), np.zeros((after.size,) + t_stage.shape)
    steady = np.full((before.size,) + t_stage.shape, vdd), np.full((after.size,) + t_stage.shape, np.nan)
    return Pulses(time=whole, port=np.concatenate([idle[0], port, idle[1]]), bridge_charge=drawn, drivers=drivers,
                  supply=np.concatenate([steady[0], sagging, steady[1]]))
