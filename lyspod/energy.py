import numpy as np

from lyspod.errors import MeasureError
from lyspod.wave import check_waveform

STROBE_SHARE = 1 / 8  # one strobe serves eight DQ


def energy(time, current, voltage, t_start, t_stop):
    """Energy in J delivered by a supply from t_start to t_stop (s).

    current is drawn from the supply, positive when it delivers power. ngspice
    gives a source's branch current negative when it delivers, so pass -i(vsource).
    voltage is a waveform on the same time points or a constant.
    """
    time, current = check_waveform(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("voltage holds a value that is not finite")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(
            f"window {t_start:.6g} to {t_stop:.6g} s is empty or outside "
            f"the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")

    power = current * voltage
    inner = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inner], [t_stop]))
    return float(np.trapezoid(np.interp(window, time, power), window))


def per_bit(dq_joules, strobe_joules, bits):
    """Energy per bit in J: the DQ part plus one eighth of the strobe part."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"bit count must be a positive whole number, not {bits!r}")
    parts = []
    for name, joules in (("DQ", dq_joules), ("strobe", strobe_joules)):
        try:
            number = float(joules)
        except (TypeError, ValueError):
            number = np.nan
        if not np.isfinite(number):
            raise MeasureError(f"{name} energy is not a number: {joules!r}")
        if number < 0:
            raise MeasureError(
                f"{name} energy is {number:.6g} J, check the sign of the supply current")
        parts.append(number)
    return (parts[0] + STROBE_SHARE * parts[1]) / bits
