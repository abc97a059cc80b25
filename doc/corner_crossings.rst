Corner crossings
================

CI runs every bench at tt, slow_cold and fast_hot, where the passives and the
bipolar devices move with the MOS devices. We also run each block's shortest bench
at the crossings that the specification's ranges allow, outside CI. Every figure
below is from one ``make crossings`` run (scripts/crossings.py with three jobs,
857 s of wall time and 2,446 s of CPU time) on the committed netlists, with the
extracted core and the other blocks as schematic. The run writes its lines to
build/crossings/results.txt, and its configuration lives in crossings/, so CI does
not run it. The columns of regloop, regloop_light and bleedloop come from a later run
of those three benches alone (``signoff sim -j 1 crossings/betrim.toml BENCH --corner
CORNER``), made after the regulator's Miller zero resistor became rhigh and the loop
benches began to read every 0 dB crossing. The regloop_light bench then had the
sensor present and the core held off.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - VDD (V)
     - DVDD (V)
     - Temperature (C)
   * - ss_cold_bcs
     - ss
     - bcs
     - 2.7
     - 1.08
     - -20
   * - ff_hot_low
     - ff
     - bcs
     - 2.7
     - 1.08
     - 85
   * - ss_hot_bcs
     - ss
     - bcs
     - 2.7
     - 1.08
     - 85
   * - ff_cold_wcs
     - ff
     - wcs
     - 3.6
     - 1.32
     - -20
   * - ff_hot_wcs
     - ff
     - wcs
     - 3.6
     - 1.32
     - 85

ss_cold_bcs is slow and cold with the passives at the other corner than in
slow_cold. ff_hot_low is fast_hot at the low end of the supply. The last four
set the passives and the bipolar devices against the MOS devices at both ends of
temperature.

Note that coreloop, chopsettle, startup and supply have rows with their own
temperatures (-20 and 85 C, or 37 C), and signoff runs them at those temperatures
whatever the corner's temperature. Their runs at ss_cold_bcs and ss_hot_bcs are
therefore the same run, and so are those at ff_cold_wcs and ff_hot_wcs. regloop,
regloop_light and bleedloop run at the corner's temperature.

Results
-------

Every row is met at every crossing, so no row was added to the configuration.

.. list-table:: Phase margins (deg), as read and with 6 dB more loop gain, and crossover
   :header-rows: 1

   * - Corner
     - regloop (reg_pm, reg_pm_6db)
     - regloop_light (reg_pm_light)
     - bleedloop (bleed_pm, bleed_pm_6db)
     - coreloop (core_pm), -20 / 85 C
   * - ss_cold_bcs
     - 94.5 / 96.7 at 3.88 MHz
     - 89.3 / 87.0 at 3.51 MHz
     - 63.5 / 48.0 at 561 kHz
     - 90.1 / 90.0
   * - ff_hot_low
     - 91.6 / 91.6 at 3.92 MHz
     - 83.4 / 77.0 at 3.54 MHz
     - 64.5 / 49.5 at 608 kHz
     - 90.1 / 89.9
   * - ss_hot_bcs
     - 91.2 / 91.0 at 3.59 MHz
     - 82.7 / 75.9 at 3.25 MHz
     - 68.6 / 55.4 at 515 kHz
     - 90.1 / 90.0
   * - ff_cold_wcs
     - 107.0 / 97.9 at 4.03 MHz
     - 103.3 / 101.2 at 3.59 MHz
     - 66.6 / 53.0 at 352 kHz
     - 89.9 / 89.8
   * - ff_hot_wcs
     - 101.5 / 105.0 at 3.58 MHz
     - 92.7 / 89.0 at 3.12 MHz
     - 66.9 / 53.3 at 396 kHz
     - 89.9 / 89.8

.. list-table:: Chop settling, start-up and supply (limits 4 us, 50 us, 4 mV and 2.5 mV)
   :header-rows: 1

   * - Corner
     - chop_settle (us), -20 / 85 C
     - startup (us), -20 / 85 C
     - startup_leg (pA), 85 C
     - startup_reading (C), -20 / 85 C
     - line (mV)
     - vreg_line (mV)
   * - ss_cold_bcs
     - 2.81 / 1.00
     - 35.0 / 35.0
     - 0.04
     - 0.29 / 0.62
     - 0.43
     - 0.57
   * - ff_hot_low
     - 1.54 / 2.43
     - 35.0 / 35.0
     - 0.30
     - 0.26 / 0.53
     - 0.43
     - 0.57
   * - ss_hot_bcs
     - 2.81 / 1.00
     - 35.0 / 35.0
     - 0.04
     - 0.29 / 0.62
     - 0.43
     - 0.57
   * - ff_cold_wcs
     - 3.36 / 3.64
     - 40.0 / 35.0
     - 0.61
     - 0.29 / 0.54
     - 0.37
     - 0.48
   * - ff_hot_wcs
     - 3.36 / 3.64
     - 40.0 / 35.0
     - 0.61
     - 0.29 / 0.54
     - 0.37
     - 0.48

The thinnest figure is chop_settle with fast MOS devices and wcs passives at
85 C, 3.64 us against 4 us (0.36 us of margin, against 0.78 us at slow_cold). There
VOUTP peaks 34 mV from its settled value after the CHOP1 edge, VBP 72 mV and VREG
76 mV. The wcs rhigh raises Rout and with it the time constant of the ADC
capacitor, and the kick is larger with fast MOS devices (34 mV against 14 mV at
slow_cold and 85 C). The CHOP0 edges settle at once at every crossing. The
regulator's margin before the core starts is lowest at ss_hot_bcs, 82.7 deg, where
the start-up leg draws 9.8 uA from VREG. The bleed loop's margin with 6 dB more gain
is lowest at ss_cold_bcs, 48.0 deg against 45 deg.

rsil against rhigh
------------------

The kit's resistor corners move rsil and rhigh together, but the two layers vary
apart on silicon (rsil from 6.02 to 7.98 ohm/sq). Where a loop's gain rests on a
product of the two, the crossing that matters is fast_hot (ff, 3.6 V, 85 C, rhigh at
bcs) with rsil alone at 7.98 ohm/sq. At 2.7 V the regulator's gm1 is lower and the
crossing is milder. signoff writes the sheet value after the corner's library
(``--at rsh_rsil=7.98``), and the regloop and bleedloop benches print the value that
the run saw (rsil_ohm_sq). CI holds this crossing with the rows reg_pm_rsil_high,
reg_pm_6db_rsil_high, bleed_pm_rsil_high and bleed_pm_6db_rsil_high.

Each bench reads every 0 dB crossing of its loop gain and prints the worst margin,
the worst margin with the loop gain raised by 6 dB, and the frequency of the worst
crossing. The figures below were made with ``signoff sim -j 1 signoff/betrim.toml
BENCH --corner CORNER`` (extracted core, other blocks as schematic), adding ``--at
rsh_rsil=7.98`` for the crossing.

With the Miller zero resistor in rsil, the regulator failed at the crossing first.
Its loop gain stayed 0.2 to 0.5 dB above 0 dB from 10 to 20 MHz, and the crossover
moved from 6.9 MHz at fast_hot to 21.6 MHz.

.. list-table:: Margins (deg) and worst crossing, Rz in rsil
   :header-rows: 1

   * - Corner
     - regloop pm_deg
     - regloop pm_6db_deg
     - regloop crossing
     - bleedloop pm_deg
     - bleedloop pm_6db_deg
     - bleedloop crossing
   * - tt
     - 106.1
     - 86.8
     - 3.89 MHz
     - 65.5
     - 51.1
     - 459 kHz
   * - slow_cold
     - 102.3
     - 106.0
     - 2.67 MHz
     - 67.8
     - 54.6
     - 336 kHz
   * - fast_hot
     - 112.4
     - 47.4
     - 6.86 MHz
     - 64.5
     - 49.5
     - 608 kHz
   * - fast_hot, rsil 7.98
     - 84.1
     - 29.5
     - 21.6 MHz
     - 64.5
     - 49.5
     - 608 kHz

Rz is now rhigh of the bias string's width, so gm1 x Rz no longer sees rsil and the
crossing reads as fast_hot. The bleed loop has no rsil in its gain and reads the
same at the crossing as at fast_hot.

.. list-table:: Margins (deg) and worst crossing, Rz in rhigh
   :header-rows: 1

   * - Corner
     - regloop pm_deg
     - regloop pm_6db_deg
     - regloop crossing
     - bleedloop pm_deg
     - bleedloop pm_6db_deg
     - bleedloop crossing
   * - tt
     - 98.4
     - 101.7
     - 3.57 MHz
     - 65.5
     - 51.1
     - 459 kHz
   * - slow_cold
     - 102.3
     - 107.5
     - 2.63 MHz
     - 67.8
     - 54.6
     - 336 kHz
   * - fast_hot
     - 93.4
     - 94.3
     - 5.26 MHz
     - 64.5
     - 49.5
     - 608 kHz
   * - fast_hot, rsil 7.98
     - 93.4
     - 94.3
     - 5.26 MHz
     - 64.5
     - 49.5
     - 608 kHz

Of the two loops, the thinnest figure at the three corners is now the bleed loop's
margin with 6 dB more gain at fast_hot, 49.5 deg against 45 deg (48.0 deg at
ss_cold_bcs, above).
