# Design failures

Each design failure met while building the blocks and the loop: what failed, its cause, its fix.
Figures are schematic simulations at the corner named; the run is named with each.

## ring: the ring ignored its current
Failed: with large starve devices (72 um) the tuning range was 2–6% and f went as I^0.35 (ring
alone, tt). Cause: the starve devices sat in triode and their drain nodes stored charge that fed
the edges, so the stage delay was not set by the starving current. Fix: small starve units
(1 um / 0.5 um) copied 13:2 from the master, so the drain nodes hold little charge.

## ring: inverters at twice the minimum length could not reach the range
Failed: with L = 0.30 um inverters the ring topped out near 1.45 GHz at code 0 (tt) even at high
current, and stopped following its current (f ~ I^0.4). Cause: the inverter's own delay at 0.30 um
is a large share of the period at 1.6 GHz. Fix: L = 0.15 um inverters; the starve devices, which
set the current and most of the flicker upconversion, stay at 0.35 um (PMOS) and 0.30 um (NMOS).
This departs from the architecture's L = 2·Lmin for the stages and is said in ip/ring.sp.

## ring: band bank too large
Failed: a 5.1 fF unit put code 15 at 337 MHz (VCO) at tt, far below the range. Cause: the bank's
ratio to the stage's own capacitance was sized by hand before the stage was simulated. Fix: a
2.4 fF unit.

## ring: the V->I lost its gain at the slow corner's top
Failed: Kvco/f fell to 0.064 /V at 1.3 V at slow (ss, 1.71 V, 125 C). Cause: the V->I device's
drain sat on the lvt master at about 0.85 V and left saturation. Fix: the V->I current is folded
through a wide lvt PMOS diode, so its drain sits near VDD − 0.6 V (0.098 /V after the fix).
