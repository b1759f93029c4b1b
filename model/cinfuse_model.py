import dataclasses

import numpy as np

PERIOD = 40e-9
PACKET_UNITS = 2.5  # the ideal packet, in reference currents


@dataclasses.dataclass
class Controller:
    settle_cycles: int
    park_cycles: int
    free_cycles: int
    powerup_length: int
    margin_length: int
    powerup_limit: int
    margin_limit: int


@dataclasses.dataclass
class Loop:
    k: np.ndarray                 # fuse over reference resistance, table points
    fuse_charge: np.ndarray       # I_fuse T at each point, hold at vth (C)
    packet_charge: float          # one packet inside a run, hold at vth (C)
    c_hold: float                 # F
    run_charge: float = 0.0       # extra charge taken at the start of a run (C)
    lead: float = 0.5             # share of a packet that lands before the next decision
    fuse_slope: float = 0.0       # relative change of I_fuse per volt on hold
    packet_slope: float = 0.0     # relative change of the packet per volt on hold
    noise_freq: np.ndarray = None
    noise_psd: np.ndarray = None  # one-sided, of the net current into hold (A2/Hz)
    decision_noise: float = 0.0   # rms at the comparator input (V)
    ratio_sigma: float = 0.0      # I_fuse over packet, relative, mismatch
    offset_mean: float = 0.0      # comparator and vth together (V)
    offset_sigma: float = 0.0
    supply_slope: float = 0.0     # relative change of I_fuse over packet per volt of vdd
    park_charge: float = None     # I_park T, or None for a park leg that reads as k = 1


@dataclasses.dataclass
class Parts:
    ratio_error: np.ndarray       # relative, one per part
    offset: np.ndarray            # V, one per part


def nominal_parts(rows):
    return Parts(np.zeros(rows), np.zeros(rows))


def draw_parts(loop, rows, rng):
    return Parts(rng.normal(0.0, loop.ratio_sigma, rows),
                 loop.offset_mean + rng.normal(0.0, loop.offset_sigma, rows))


def fuse_charge(loop, k):
    """I_fuse T at each fuse ratio, where a ratio of nan stands for the park leg."""
    k = np.asarray(k, dtype=float)
    parked = np.isnan(k)
    if np.any(k[~parked] < loop.k[0] - 1e-9) or np.any(k[~parked] > loop.k[-1] + 1e-9):
        raise ValueError("fuse ratio outside the table %g to %g" % (loop.k[0], loop.k[-1]))
    charge = np.interp(np.where(parked, 1.0, k), loop.k, loop.fuse_charge)
    if loop.park_charge is not None:
        charge = np.where(parked, loop.park_charge, charge)
    return charge


# NOISE

def charge_noise(loop, rows, cycles, rng):
    """Charge that the bias-core noise adds to hold in each period, one row per part.

    The period integrates the current, so the spectrum is weighted by sinc^2 and
    folded into the first Nyquist band before the sequence is synthesized.
    """
    if loop.noise_psd is None:
        return np.zeros((rows, cycles))
    length = 1 << max(14, int(np.ceil(np.log2(4 * cycles))))
    frequency = np.arange(1, length // 2 + 1) / (length * PERIOD)
    folded = np.zeros_like(frequency)
    for alias in range(-4, 5):
        shifted = np.abs(frequency + alias / PERIOD)
        folded += current_psd(loop, shifted) * (PERIOD * np.sinc(shifted * PERIOD)) ** 2
    amplitude = np.sqrt(folded / (length * PERIOD))
    spectrum = np.zeros((rows, length // 2 + 1), dtype=complex)
    spectrum[:, 1:] = amplitude * (rng.normal(size=(rows, length // 2)) + 1j * rng.normal(size=(rows, length // 2)))
    return np.fft.irfft(spectrum * length / 2, length)[:, :cycles]


def current_psd(loop, frequency):
    # log-log between the simulated points, held flat beyond them
    log_f = np.log(np.clip(frequency, loop.noise_freq[0], loop.noise_freq[-1]))
    return np.exp(np.interp(log_f, np.log(loop.noise_freq), np.log(loop.noise_psd)))


# LOOP

def run(loop, fuse_k, counted, parts, rng=None, supply=None):
    """Steps the loop one clock at a time and returns the steered bits that fall in each count.

    fuse_k is the fuse ratio of every cycle (rows by cycles), counted the index
    of the count that a cycle belongs to or -1, and supply the change of vdd
    in each cycle. Each rising edge decides on hold against vth plus the part's
    offset. A high decision steers a packet from the next falling edge for one
    period, so lead of it lands before the next decision and the rest after.
    """
    rows, cycles = fuse_k.shape
    charge_in = fuse_charge(loop, fuse_k) * (1.0 + parts.ratio_error[:, None])
    if supply is not None:
        charge_in = charge_in * (1.0 + loop.supply_slope * np.broadcast_to(supply, (rows, cycles)))
    if rng is not None:
        charge_in = charge_in + charge_noise(loop, rows, cycles, rng)
        threshold = parts.offset[:, None] + rng.normal(0.0, loop.decision_noise, (rows, cycles))
    else:
        threshold = np.repeat(parts.offset[:, None], cycles, axis=1)

    counts = np.zeros((rows, counted.max() + 1), dtype=int)
    hold = np.zeros(rows)  # relative to vth
    previous = np.zeros(rows, dtype=bool)
    for cycle in range(cycles):
        decision = hold > threshold[:, cycle]
        packet = loop.packet_charge * (1.0 + loop.packet_slope * hold)
        taken = packet * ((1.0 - loop.lead) * previous + loop.lead * decision)
        taken = taken + loop.run_charge * (decision & ~previous)
        added = charge_in[:, cycle] * (1.0 + loop.fuse_slope * hold)
        hold = hold + (added - taken) / loop.c_hold
        previous = decision
        if counted[cycle] >= 0:
            counts[:, counted[cycle]] += decision
    return counts


def read_schedule(controller, fuses, length, rows):
    """Fuse ratio and count index of every cycle of a read, as the controller sequences it.

    fuses holds the ratios of the fuses read in turn (rows by fuses, or one
    list for every row). Settle and park cycles are marked nan, the park leg.
    """
    fuses = np.broadcast_to(np.asarray(fuses, dtype=float), (rows, np.shape(fuses)[-1]))
    blocks, labels = [np.full((rows, controller.settle_cycles), np.nan)], [np.full(controller.settle_cycles, -1)]
    for index in range(fuses.shape[1]):
        blocks.append(np.full((rows, controller.park_cycles), np.nan))
        blocks.append(np.repeat(fuses[:, index:index + 1], controller.free_cycles + length, axis=1))
        labels.append(np.full(controller.park_cycles + controller.free_cycles, -1))
        labels.append(np.full(length, index))
    return np.concatenate(blocks, axis=1), np.concatenate(labels)


def margin_read(loop, controller, fuses, parts, rng=None, supply=None):
    rows = len(parts.offset)
    fuse_k, counted = read_schedule(controller, fuses, controller.margin_length, rows)
    if supply is not None and np.shape(supply)[-1] != fuse_k.shape[1]:
        raise ValueError("supply of %d cycles for a read of %d" % (np.shape(supply)[-1], fuse_k.shape[1]))
    return run(loop, fuse_k, counted, parts, rng, supply)


def powerup_read(loop, controller, fuses, parts, rng=None):
    rows = len(parts.offset)
    fuse_k, counted = read_schedule(controller, fuses, controller.powerup_length, rows)
    return run(loop, fuse_k, counted, parts, rng)


# FIGURES

def measured_ratio(loop, controller, k, cycles, rng=None):
    """R_ref / R_fuse as the loop reads it on a record of cycles, one value for each k."""
    k = np.asarray(k, dtype=float)
    fuse_k, counted = read_schedule(controller, k[:, None], cycles, len(k))
    counts = run(loop, fuse_k, counted, nominal_parts(len(k)), rng)
    return PACKET_UNITS * counts[:, 0] / cycles


def ratio_error_pct(loop, controller, k, cycles, rng=None):
    k = np.asarray(k, dtype=float)
    errors = 100.0 * np.abs(measured_ratio(loop, controller, k, cycles, rng) * k - 1.0)
    return errors.max(), errors


def margin_errors(loop, controller, parts, rng=None, low=0.9, high=1.1):
    """Wrong margin decisions over the parts: the fuse at low must read intact and the one at high blown."""
    counts = margin_read(loop, controller, [low, high], parts, rng)
    blown = counts < controller.margin_limit
    return int(np.sum(blown[:, 0]) + np.sum(~blown[:, 1])), counts


# SUPPLY

def square_wave(cycles, start, period, edge, pulses, amplitude, steps=400):
    """Mean supply change in each clock period under a square wave that starts low.

    start is the wave's first edge in seconds from the first rising clock edge.
    Every level lasts half a period less one edge, and the wave returns to
    zero after its last high level, as a pulse source does.
    """
    half = amplitude / 2
    points = [(start, 0.0), (start + edge, -half)]
    for pulse in range(pulses):
        begin = start + pulse * period
        points += [(begin + period / 2, -half), (begin + period / 2 + edge, half)]
        if pulse < pulses - 1:
            points += [(begin + period, half), (begin + period + edge, -half)]
    end = start + pulses * period
    points += [(end, half), (end + edge, 0.0)]
    time, level = np.array(points).T
    sample = (np.arange(cycles * steps) + 0.5) * PERIOD / steps
    return np.interp(sample, time, level, left=0.0, right=0.0).reshape(cycles, steps).mean(axis=1)


def supply_shift(loop, controller, fuses, supply):
    """Count change of each fuse of a margin read under the supply, against the same read without it."""
    one = nominal_parts(1)
    clean = margin_read(loop, controller, fuses, one)[0]
    moved = margin_read(loop, controller, fuses, one, supply=supply)[0]
    return np.abs(moved - clean)
