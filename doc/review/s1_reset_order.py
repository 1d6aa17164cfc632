# ----------------------------------------------------------------------------
# s1_reset_order.py : DAC charge lost when RSTE starts before RST
# ----------------------------------------------------------------------------
import math

PERIOD = 976.6e-9
WINDOW = 0.01 * PERIOD
GAP = 1e-9
TAU = 2.5e-9
SHARE = 0.02

C2 = 100e-15
C_RAMP = 100 * C2

# 110 um RAMP reset switch at ss, 3.0 V, -40 C
SWITCH_WIDTH = 110e-6
SWITCH_RON = 273.0


def lost_share(gap, tau):
    return 1 - math.exp(-gap / tau)


def main():
    integration = PERIOD - WINDOW
    for idac in (1e-6, 3e-6):
        ramp = idac * integration / C_RAMP
        charge = C2 * ramp
        lost = lost_share(GAP, TAU) * charge
        alpha = 100 * charge / (charge - lost)
        print(f"IDAC {idac * 1e6:.0f} uA: RAMP {ramp * 1e3:.1f} mV, C2 charge {charge * 1e15:.2f} fC, "
              f"returned in {GAP * 1e9:.0f} ns {lost * 1e15:.2f} fC "
              f"({lost_share(GAP, TAU):.1%}), effective alpha {alpha:.0f}")

    # settling inside the shorter RSTE phase
    steps = math.log(1 / SHARE)
    for start_gap in (1e-9, 0.5e-9):
        rste = WINDOW - start_gap - GAP
        print(f"RST leads RSTE by {start_gap * 1e9:.1f} ns and trails by {GAP * 1e9:.0f} ns: "
              f"RSTE {rste * 1e9:.2f} ns, tau <= {rste / steps * 1e9:.2f} ns for {SHARE:.0%}")
    print(f"whole window {WINDOW * 1e9:.2f} ns: tau <= {WINDOW / steps * 1e9:.2f} ns")

    # RAMP reset switch against 10 pF
    tau = SWITCH_RON * C_RAMP
    print(f"{SWITCH_WIDTH * 1e6:.0f} um switch: tau {tau * 1e9:.2f} ns, "
          f"residual {math.exp(-WINDOW / tau):.1%} over the window, "
          f"{math.exp(-(WINDOW - 2 * GAP) / tau):.1%} over RSTE")
    rste = WINDOW - 2 * GAP
    ron = rste / steps / C_RAMP
    print(f"RSTE {rste * 1e9:.2f} ns needs Ron <= {ron:.0f} ohm, "
          f"W >= {SWITCH_WIDTH * SWITCH_RON / ron * 1e6:.0f} um at the same L")


if __name__ == "__main__":
    main()
