"""Interval, threshold error and jitter of the neuron from the figures of its blocks.

Every quantity is in SI units (F, V, A, s). The block figures come from the
model bench, which simulates each block at the corner of the run.
"""

import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Blocks:
    ctot: float                # every capacitance on mem
    cfb: float                 # driven feedback units
    vdd: float
    vthr: float
    isyn: float                # each current as the mirrors deliver it over the swing
    ileak: float
    ireset: float
    driver_ton: float          # comparator output at mid-supply to the reset sink on
    driver_toff: float         # and to the reset sink off
    rise_offset: float         # static rising decision level less vthr
    rise_delay: float          # ramp delay beyond that level
    fall_offset: float         # static falling decision level less vthr
    fall_delay: float          # ramp delay beyond that level
    noise: float               # comparator input noise, rms over the stated band
    steer_delay: float = None    # comparator output at mid-supply to the input off mem, steer = 1
    restore_delay: float = None  # and falling, to the input back on mem


# currents and slopes

def net_charging_current(isyn, ileak):
    return isyn - ileak


def net_reset_current(ireset, isyn, ileak):
    return ireset - net_charging_current(isyn, ileak)


def slope(current, ctot):
    return current / ctot


# operation

def kick(vdd, cfb, ctot):
    return vdd * cfb / ctot


def reset_time(cfb, vdd, net_reset):
    return cfb * vdd / net_reset


def integrate_time(cfb, vdd, net_charging):
    return cfb * vdd / net_charging


def check_currents(net_charging, net_reset):
    if net_charging <= 0:
        raise ValueError("the input does not exceed the leak, so the neuron never fires")
    if net_reset <= 0:
        raise ValueError("the reset does not exceed the net input, so fire latches high")


def interval(cfb, vdd, net_charging, net_reset, ton, toff):
    """ISI = t1 + t2 + ton (1 + In/Ir) + toff (1 + Ir/In)."""
    check_currents(net_charging, net_reset)
    t1 = reset_time(cfb, vdd, net_reset)
    t2 = integrate_time(cfb, vdd, net_charging)
    return t1 + t2 + ton * (1 + net_charging / net_reset) + toff * (1 + net_reset / net_charging)


def latency(vthr, ctot, net_charging, ton):
    """First spike from rest, mem starting at 0 V."""
    return vthr * ctot / net_charging + ton


def membrane_minimum(vthr, kick_volts, net_reset, toff, ctot):
    return vthr - kick_volts - net_reset * toff / ctot


# steering mode

def steered_reset_current(ireset, ileak):
    return ireset + ileak


def steered_interval(cfb, vdd, isyn, net_charging, steered_reset, ton, toff, ts, late):
    """ISI = Cfb vdd/In + t1 + ton + ts In/(Irst + Ileak) + toff (1 + (Irst + Ileak)/In) + late Isyn/In."""
    check_currents(net_charging, steered_reset)
    t1 = reset_time(cfb, vdd, steered_reset)
    t2 = integrate_time(cfb, vdd, net_charging)

    # The input comes back late after the reset sink lets go, so mem misses Isyn x late of charge,
    # which In then makes up. A negative late is input back early and gives the charge back.
    lost_input = late * isyn / net_charging
    return t2 + t1 + ton + ts * net_charging / steered_reset + toff * (1 + steered_reset / net_charging) + lost_input


def steered_membrane_minimum(vthr, kick_volts, steered_reset, toff, ileak, late, ctot):
    """Only the leak acts while the input is still steered after the reset lets go. An input back
    early is left out, which reads the minimum low."""
    return vthr - kick_volts - (steered_reset * toff + ileak * max(late, 0)) / ctot


# comparator

def threshold_error(offset, delay, ramp_slope):
    """The delay is taken as constant over the slopes of the neuron; ramps at two slopes fit
    offset and delay. The rate sweep bears this out up to about 30 nA of input."""
    return offset + delay * ramp_slope


def comparator_ton(blocks, ramp_slope):
    """mem rising through vthr to the comparator output at mid-supply."""
    return threshold_error(blocks.rise_offset, blocks.rise_delay, ramp_slope) / ramp_slope


def comparator_toff(blocks, ramp_slope):
    """mem falling through vthr to the comparator output at mid-supply; the decision level is above vthr."""
    return blocks.fall_delay - blocks.fall_offset / ramp_slope


def jitter(noise, rising_slope, falling_slope):
    """rms interval jitter from independent input noise at the rising and the falling crossing."""
    return math.sqrt((noise / rising_slope) ** 2 + (noise / falling_slope) ** 2)


# whole neuron

def figures(blocks, isyn=None, ireset=None, steer=False):
    """Every model figure, at the bench's currents or at another input or reset current.

    With steer the input is taken off mem from ts after the rising crossing until restore after the
    falling one, so the reset phase sees Irst + Ileak.
    """
    isyn = blocks.isyn if isyn is None else isyn
    ireset = blocks.ireset if ireset is None else ireset
    net_charging = net_charging_current(isyn, blocks.ileak)
    if steer:
        net_reset = steered_reset_current(ireset, blocks.ileak)
    else:
        net_reset = net_reset_current(ireset, isyn, blocks.ileak)
    check_currents(net_charging, net_reset)

    rising = slope(net_charging, blocks.ctot)
    falling = slope(net_reset, blocks.ctot)
    ton = comparator_ton(blocks, rising) + blocks.driver_ton
    toff = comparator_toff(blocks, falling) + blocks.driver_toff
    kick_volts = kick(blocks.vdd, blocks.cfb, blocks.ctot)
    result = {
        "net_charging": net_charging,
        "net_reset": net_reset,
        "rising_slope": rising,
        "falling_slope": falling,
        "kick": kick_volts / blocks.vdd,
        "kick_volts": kick_volts,
        "reset_time": reset_time(blocks.cfb, blocks.vdd, net_reset),
        "integrate_time": integrate_time(blocks.cfb, blocks.vdd, net_charging),
        "ton": ton,
        "toff": toff,
        "latency": latency(blocks.vthr, blocks.ctot, net_charging, ton),
        "threshold_error": threshold_error(blocks.rise_offset, blocks.rise_delay, rising),
        "jitter": jitter(blocks.noise, rising, falling),
    }
    if not steer:
        result["interval"] = interval(blocks.cfb, blocks.vdd, net_charging, net_reset, ton, toff)
        result["membrane_minimum"] = membrane_minimum(blocks.vthr, kick_volts, net_reset, toff, blocks.ctot)
        return result

    if blocks.steer_delay is None or blocks.restore_delay is None:
        raise TypeError("the block figures hold no steering delays")
    ts = comparator_ton(blocks, rising) + blocks.steer_delay
    restore = comparator_toff(blocks, falling) + blocks.restore_delay
    late = restore - toff
    result.update({
        "ts": ts,
        "restore": restore,
        "late": late,
        "interval": steered_interval(blocks.cfb, blocks.vdd, isyn, net_charging, net_reset, ton, toff, ts, late),
        "membrane_minimum": steered_membrane_minimum(blocks.vthr, kick_volts, net_reset, toff, blocks.ileak, late,
                                                     blocks.ctot),
    })
    return result


# sweeps

def rate_against_input(blocks, inputs, ireset=None, steer=False):
    """(input, spike rate in Hz) for each synaptic current; None where the neuron is silent or latched."""
    rates = []
    for isyn in inputs:
        try:
            rates.append((isyn, 1 / figures(blocks, isyn, ireset, steer)["interval"]))
        except ValueError:
            rates.append((isyn, None))
    return rates


def threshold_error_against_input(blocks, inputs):
    """(input, threshold error in V) for each synaptic current, on the rising ramp."""
    errors = []
    for isyn in inputs:
        rising = slope(net_charging_current(isyn, blocks.ileak), blocks.ctot)
        if rising <= 0:
            raise ValueError(f"an input of {isyn:.3g} A does not exceed the leak")
        errors.append((isyn, threshold_error(blocks.rise_offset, blocks.rise_delay, rising)))
    return errors
