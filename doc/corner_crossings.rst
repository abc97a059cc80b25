Corner crossings
================

CI runs every bench at tt, slow_cold and fast_hot, where the passives and the
bipolar devices move with the MOS devices. We also run each block's shortest bench
at the crossings that the specification's ranges allow, outside CI. Every figure
below is from one ``make crossings`` run (scripts/crossings.py with three jobs,
857 s of wall time and 2,446 s of CPU time) on the committed netlists, with the
extracted core and the other blocks as schematic. The run writes its lines to
build/crossings/results.txt, and its configuration lives in crossings/, so CI does
not run it.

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

.. list-table:: Phase margins (deg) and crossover
   :header-rows: 1

   * - Corner
     - regloop (reg_pm)
     - regloop_light (reg_pm_light)
     - bleedloop (bleed_pm)
     - coreloop (core_pm), -20 / 85 C
   * - ss_cold_bcs
     - 98.6 at 4.04 MHz
     - 67.2 at 3.52 MHz
     - 63.5 at 561 kHz
     - 90.1 / 90.0
   * - ff_hot_low
     - 105.9 at 4.46 MHz
     - 68.8 at 3.63 MHz
     - 64.5 at 608 kHz
     - 90.1 / 89.9
   * - ss_hot_bcs
     - 104.5 at 4.00 MHz
     - 69.2 at 3.42 MHz
     - 68.6 at 515 kHz
     - 90.1 / 90.0
   * - ff_cold_wcs
     - 107.0 at 4.15 MHz
     - 60.9 at 2.94 MHz
     - 66.6 at 352 kHz
     - 89.9 / 89.8
   * - ff_hot_wcs
     - 117.0 at 4.65 MHz
     - 64.4 at 2.75 MHz
     - 66.9 at 396 kHz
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
regulator's margin with its divider alone is lowest at ff_cold_wcs, 60.9 deg with
5.4 uA of load.
