# ----------------------------------------------------------------------------
# s3_recovery.py : IN recovery from 0 V without a clear of IN
# ----------------------------------------------------------------------------
VDD = 3.3
VCM = 1.65
PERIOD = 976.6e-9
INTEGRATION = 0.99 * PERIOD

C_SENSOR = 20e-12
C1 = 1e-12
C2 = 100e-15
# CAUX reaches IN only in series with the gate of M1 and is left out
C_IN = C_SENSOR + C1 + C2


def recover(idac, target):
    """Periods until IN is within target of VCM, with OUT held at VDD."""
    # first integration: C1 leaves reset empty, so OUT starts at IN and runs to VDD
    v_in = C1 * VDD / C_IN
    dac = idac * INTEGRATION / 100
    periods = 1
    while VCM - v_in > target:
        # C2 returns from VCM each reset, and the DAC pushes toward VCM every period
        v_in += (C2 * (VCM - v_in) + dac) / C_IN
        periods += 1
        if periods > 10**6:
            return None, v_in
    return periods, v_in


def main():
    first = C1 * VDD / C_IN
    print(f"charge to lift 20 pF to VCM {C_SENSOR * VCM * 1e12:.1f} pC, "
          f"C1 passes {C1 * VDD * 1e12:.1f} pC, IN after the first period {first:.3f} V")
    print(f"C2 share of the gap each period {C2 / C_IN:.2%}")
    for idac in (0.0, 1e-6, 3e-6):
        for target in (10e-3, 1e-3):
            periods, _ = recover(idac, target)
            print(f"DAC {idac * 1e6:.0f} uA, IN within {target * 1e3:.0f} mV of VCM after {periods} periods "
                  f"({periods * PERIOD * 1e3:.2f} ms)")


if __name__ == "__main__":
    main()
