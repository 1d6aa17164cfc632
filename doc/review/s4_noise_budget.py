# ----------------------------------------------------------------------------
# s4_noise_budget.py : in-band noise at IN and the SNDR it allows
# ----------------------------------------------------------------------------
import math

K = 1.380649e-23
Q = 1.602177e-19

PERIOD = 976.6e-9
BAND = 4e3
OSR = 1 / PERIOD / (2 * BAND)
ALPHA = 100
C_SENSOR = 20e-12
C2 = 100e-15
NOISE_ROW_DB = 17

# amplifier estimate until the sizing code gives gm
GM1 = 150e-6
GAMMA = 1.0
LOAD_SHARE = 0.5
CAUX_DIVIDER = 0.7


def shaped(charge_rms):
    """First-order shaped charge, q[k] = C (v[k] - v[k-1]), as rms current in band."""
    integral = 2 * BAND - math.sin(2 * math.pi * BAND * PERIOD) / (math.pi * PERIOD)
    return charge_rms * math.sqrt(2 * integral / PERIOD)


def white(charge_rms):
    """White charge per period as rms current in band."""
    return charge_rms * math.sqrt(2 * BAND / PERIOD)


def budget(idac, caux, celsius):
    kt = K * (celsius + 273.15)
    full_scale = idac / ALPHA
    lines = {}
    lines["CAUX sampled, shaped"] = shaped(C_SENSOR * math.sqrt(kt / caux))
    lines["C2 sampled at RST on"] = white(math.sqrt(kt * C2))
    lines["C2 sampled at RST off"] = white(math.sqrt(kt * C2))
    direct = math.sqrt(2 * Q * full_scale * BAND)
    lines["DAC path at the noise row"] = direct * 10 ** (-NOISE_ROW_DB / 20)
    density = 4 * kt * GAMMA * (1 + LOAD_SHARE) / GM1 / CAUX_DIVIDER ** 2
    lines["M1 and load, e_n on 20 pF"] = (2 * math.pi * C_SENSOR * math.sqrt(density)
                                          * math.sqrt(BAND ** 3 / 3))
    sqnr = 6.02 + 1.76 - 12.9 + 50 * math.log10(OSR)
    lines["quantisation, ideal loop"] = full_scale / math.sqrt(2) / 10 ** (sqnr / 20)
    total = math.sqrt(sum(value ** 2 for value in lines.values()))
    return lines, total, full_scale


def sndr(full_scale, total, dbfs):
    return 20 * math.log10(full_scale / math.sqrt(2) * 10 ** (dbfs / 20) / total)


def least_caux(idac, celsius, target_db, dbfs=-3):
    """Smallest CAUX that still meets the target at dbfs, None if none does."""
    low, high = 0.01e-12, 10e-12
    _, total, full_scale = budget(idac, high, celsius)
    if sndr(full_scale, total, dbfs) < target_db:
        return None
    for _ in range(60):
        middle = math.sqrt(low * high)
        _, total, full_scale = budget(idac, middle, celsius)
        low, high = (middle, high) if sndr(full_scale, total, dbfs) < target_db else (low, middle)
    return high


def main():
    print(f"band {BAND / 1e3:.0f} kHz, OSR {OSR:.0f}, alpha {ALPHA}, sensor {C_SENSOR * 1e12:.0f} pF")
    for idac in (1e-6, 3e-6):
        for caux in (0.5e-12, 0.2e-12):
            for celsius in (27, 85):
                lines, total, full_scale = budget(idac, caux, celsius)
                print(f"\nIDAC {idac * 1e6:.0f} uA (full scale {full_scale * 1e9:.0f} nA), "
                      f"CAUX {caux * 1e12:.1f} pF, {celsius} C")
                for name, value in lines.items():
                    print(f"  {name:28} {value * 1e12:6.2f} pA")
                print(f"  {'total':28} {total * 1e12:6.2f} pA")
                print(f"  SNDR limit {sndr(full_scale, total, 0):5.1f} dB at 0 dBFS, "
                      f"{sndr(full_scale, total, -3):5.1f} dB at -3 dBFS")
        least = least_caux(idac, 85, 70)
        allowed = idac / ALPHA / math.sqrt(2) * 10 ** (-3 / 20) / 10 ** (70 / 20)
        print(f"\nIDAC {idac * 1e6:.0f} uA: 70 dB at -3 dBFS allows {allowed * 1e12:.2f} pA, least CAUX at 85 C: "
              + (f"{least * 1e12:.2f} pF" if least else "none up to 10 pF"))


if __name__ == "__main__":
    main()
