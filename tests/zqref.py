RZQ = 240.0


def sar(decide):
    """Six-bit successive approximation; decide(code) is True when the bit under test stays."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def comparator(node, vmid, offset):
    return node - vmid > offset


def pull_up_code(vdd, vmid, rrep_pu, offset):
    # q = 1: node above the reference, the pull-up is too strong, so the bit is dropped
    return sar(lambda code: not comparator(vdd * RZQ / (RZQ + rrep_pu[code]), vmid, offset))


def pull_down_code(vdd, vmid, rrep_pu, rrep_pd, zqpu, offset):
    # q = 1: node above the reference, the pull-down is too weak, so the bit stays
    pull_up = rrep_pu[zqpu]
    return sar(lambda code: comparator(vdd * rrep_pd[code] / (rrep_pd[code] + pull_up), vmid, offset))


def average(first, second, half_up=True):
    return (first + second + (1 if half_up else 0)) // 2


def calibrate(vdd, vmid, rrep_pu, rrep_pd, offset_swap0, offset_swap1, half_up=True):
    """Codes (zqpu, zqpd) and the four single-search codes behind them."""
    up = [pull_up_code(vdd, vmid, rrep_pu, offset) for offset in (offset_swap0, offset_swap1)]
    zqpu = average(*up, half_up=half_up)
    down = [pull_down_code(vdd, vmid, rrep_pu, rrep_pd, zqpu, offset)
            for offset in (offset_swap0, offset_swap1)]
    zqpd = average(*down, half_up=half_up)
    return zqpu, zqpd, up, down
