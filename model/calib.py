"""The calibration arithmetic of docs/calibration.md, once, in integers.

The RTL (rtl/majclk_ctrl) does the same arithmetic; the cocotb bench checks it against these
functions on the same counts. Nothing here is floating point: counts, codes and K0 are ints.
"""

W_FB = 64            # fb count window (band search, lock windows); target 64
W_NEAR = 64          # nearest-band clk4 window; target 64*P
W_GAIN = 256         # gain windows at vlo and vhi; target 256*P
R_REACH = 4          # compliance edges a quarter of (vhi - vlo) outside vlo and vhi
TRIM_BASE = 14       # trim law k(code) = (14 + code)/30
TRIM_DEN = 30
N_CODES = 32
RETREAT_COUNT = 32   # DR-7: band 15 and a last fb count below this -> retreat to band 0


def p_of(n):
    """Program count P = N >> 2."""
    return n >> 2


def s_of(n):
    """Swallow count S = N & 3."""
    return n & 3


def legal_n(n):
    return 12 <= n <= 19


def search_trial(found, bit):
    """The band tried at this step of the binary search: the found bits | (1 << bit)."""
    return found | (1 << bit)


def search_step(found, bit, count):
    """One step of the search, bit 3 down to 0: keep the bit if the fb count over 64 cycles of
    the trial band is below 64 (the trial band is still too slow). Returns the new found bits."""
    trial = search_trial(found, bit)
    return trial if count < W_FB else found


def search_final(counts_by_band):
    """The search's final band given a function or mapping band -> fb count over 64 cycles;
    returns (band, list of (trial band, count)). Used by the tests and the fast DR-2 sweep."""
    get = counts_by_band if callable(counts_by_band) else counts_by_band.__getitem__
    found, trace = 0, []
    for bit in (3, 2, 1, 0):
        trial = search_trial(found, bit)
        count = get(trial)
        trace.append((trial, count))
        found = search_step(found, bit, count)
    return found, trace


def retreat(band, last_count):
    """DR-7: the search ended at band 15 with its last fb count below 32."""
    return band == 15 and last_count < RETREAT_COUNT


def neighbour(b):
    """The nearest-band step's second candidate: b + 1, or b - 1 when b = 15."""
    return b - 1 if b == 15 else b + 1


def nearest(c_b, c_b1, b, P):
    """Keep the band whose clk4 count over 64 cycles is nearer 64*P: b (count c_b) or its
    neighbour (count c_b1); b on a tie."""
    target = W_NEAR * P
    return neighbour(b) if abs(c_b1 - target) < abs(c_b - target) else b


def delta(c_lo, c_hi):
    """Dcount4 = count(vhi) - count(vlo) of the 256-cycle gain windows."""
    return c_hi - c_lo


def reachable(c_lo, c_hi, P):
    """Reachable iff 16*c_lo - R*D <= 4096*P <= 16*c_hi + R*D with D = c_hi - c_lo > 0, R = 4."""
    d = c_hi - c_lo
    if d <= 0:
        return False
    return 16 * c_lo - R_REACH * d <= 4096 * P <= 16 * c_hi + R_REACH * d


def trim_code(delta_count, P, k0):
    """argmin over code 0..31 of |16*D*(14 + code) - 120*K0*P|, the lowest code on a tie."""
    best, best_err = 0, None
    for code in range(N_CODES):
        err = abs(16 * delta_count * (TRIM_BASE + code) - 120 * k0 * P)
        if best_err is None or err < best_err:
            best, best_err = code, err
    return best


def k_of_code(code):
    """The pumps' nominal trim law (the fitted Ii, Ip per code are what the loop uses)."""
    return (TRIM_BASE + code) / TRIM_DEN


def k_wanted(delta_count, P, k0):
    """k = (K0/16)*4P/D: the trim factor the logic aims at (real, for DR-4)."""
    return k0 / 16 * 4 * P / delta_count
