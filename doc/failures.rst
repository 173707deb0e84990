Design failures
===============

Each entry names the failure, where it showed, its cause and the fix.

Input sink out of saturation
----------------------------

The first input sink (W 20, L 0.5 under a 0.15 V degeneration) showed a
saturation margin of -64 mV at tt in ``tia_ac``. At 12.5 uA/um its vdsat was
0.18 V, more than the 0.12 V left between the degeneration and the cascode.
The sink units were widened to W 80 (four fingers), the degeneration was cut
to 0.1 V and the cascode widened to W 40. The smallest margin over the four
corners is now the bottom sink at ff_cold.

Tail and replica tail at ss_hot
-------------------------------

With res_high_po at its high corner and 105 C, R1 grows by about 19 %, so its
drop rose to 0.585 V and left the CS tail and its replica in the bias with
-6 mV and -29 mV of margin. R1 was cut to a 0.45 V drop at tt and the CS pair
widened from W 60 to W 100, which lowers its Vgs and restores the loop gain
lost with R1.

PMOS mirror in the bias at ss_cold
----------------------------------

The PMOS diode that feeds the vcg and vbc branches (W 4, L 1 at 25 uA) needed
about 1.3 V of Vsg at ss_cold and pushed its NMOS sink to -19 mV of margin.
The PMOS mirror devices were widened to W 16.
