.. Written by scripts/crossings.py (make crossings); edit the script, not this file.

Crossings
=========

The locked corners pair slow devices with low supply and cold, and fast devices with high supply and heat, each with its own passives. We run each block's shortest bench once at the crossings that the specification's ranges also allow, outside CI. The corners are defined in ``benches/crossings.toml``, and every figure below was simulated with the front end extracted from build/layout/frontend.gds and every other block on its schematic. Signoff calls such a run a schematic one, because not every block in it is drawn. A failed run is listed with what signoff printed.

================  =======  =======  ===============  =================
Crossing          Devices  VDD (V)  Temperature (C)  Resistors and MIM
================  =======  =======  ===============  =================
ss_hot_1v62       ss       1.62     105              high, high
ff_hot_1v62       ff       1.62     105              low, low
ss_cold_1v98      ss       1.98     -40              high, high
ss_passives_low   ss       1.62     -40              low, low
ff_passives_high  ff       1.98     105              high, high
================  =======  =======  ===============  =================

Misses
------

Every failed run and every missed row other than a stretch row is listed here. How each is handled is written in ``doc/design_notes.rst``, and what stays open is in ``signoff/pending``.

- frontend_sample at ff_hot_1v62: ``sampler_spread`` missed on the schematic: 7.15223 mV (at most 0.5) at ff_hot_1v62
- pedestal at ff_hot_1v62: ``pedestal_spread`` missed on the schematic: 4.918 mV (at most 0.5) at ff_hot_1v62
- pedestal at ss_passives_low: ``pedestal_spread`` missed on the schematic: 0.5091 mV (at most 0.5) at ss_passives_low

frontend_sample (front end)
---------------------------

================  =========  =========  ===========  ===========  =============  ===========  ============
Crossing          spread_mv  offset_mv  ron_160_ohm  ron_020_ohm  settle_8ns_mv  gate_tau_ns  stress_max_v
================  =========  =========  ===========  ===========  =============  ===========  ============
ss_hot_1v62       0.2378     -1.631     211.7        164          -17.87         0.1088       1.681
ff_hot_1v62       7.152      -3.251     154.1        129.8        -1.752         0.08166      1.687
ss_cold_1v98      0.1484     -1.769     97.03        82.27        -3.056         0.05338      2.085
ss_passives_low   0.2715     -1.909     148.8        109.6        -3.555         0.08057      1.722
ff_passives_high  0.1682     -2.162     112.3        103.2        -1.813         0.06059      2.077
================  =========  =========  ===========  ===========  =============  ===========  ============

Rows, as signoff printed them:

- ss_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/frontend_sample_ss_hot_1v62``): ``sampler_spread`` met on the schematic: 0.237827 mV (at most 0.5) at ss_hot_1v62; ``sampler_offset`` met on the schematic: -1.63125 mV (at least -4) at ss_hot_1v62
- ff_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/frontend_sample_ff_hot_1v62``): ``sampler_spread`` missed on the schematic: 7.15223 mV (at most 0.5) at ff_hot_1v62; ``sampler_offset`` met on the schematic: -3.25054 mV (at least -4) at ff_hot_1v62; signoff sim exited with 1
- ss_cold_1v98 (revision f482353 with uncommitted changes, ``build/crossings/frontend_sample_ss_cold_1v98``): ``sampler_spread`` met on the schematic: 0.148373 mV (at most 0.5) at ss_cold_1v98; ``sampler_offset`` met on the schematic: -1.76894 mV (at least -4) at ss_cold_1v98
- ss_passives_low (revision f482353 with uncommitted changes, ``build/crossings/frontend_sample_ss_passives_low``): ``sampler_spread`` met on the schematic: 0.271462 mV (at most 0.5) at ss_passives_low; ``sampler_offset`` met on the schematic: -1.90904 mV (at least -4) at ss_passives_low
- ff_passives_high (revision f482353 with uncommitted changes, ``build/crossings/frontend_sample_ff_passives_high``): ``sampler_spread`` met on the schematic: 0.168238 mV (at most 0.5) at ff_passives_high; ``sampler_offset`` met on the schematic: -2.1616 mV (at least -4) at ff_passives_high

comparator_offset (comparator, nominal devices)
-----------------------------------------------

================  ==============  =============  ================  ===============
Crossing          offset_fast_mv  offset_low_mv  preamp_gain_fast  preamp_gain_low
================  ==============  =============  ================  ===============
ss_hot_1v62       0.2875          0.0375         9.434             11.4
ff_hot_1v62       0.1875          0.0875         9.126             11.26
ss_cold_1v98      -0.3625         -0.4375        14.62             18.41
ss_passives_low   -0.2625         -0.4125        10.85             13.64
ff_passives_high  -0.0125         -0.0625        12.35             14.88
================  ==============  =============  ================  ===============

Rows, as signoff printed them:

- ss_hot_1v62 (revision e0d896d, ``build/crossings/comparator_offset_ss_hot_1v62``): no row
- ff_hot_1v62 (revision e0d896d, ``build/crossings/comparator_offset_ff_hot_1v62``): no row
- ss_cold_1v98 (revision e0d896d, ``build/crossings/comparator_offset_ss_cold_1v98``): no row
- ss_passives_low (revision e0d896d, ``build/crossings/comparator_offset_ss_passives_low``): no row
- ff_passives_high (revision e0d896d, ``build/crossings/comparator_offset_ff_passives_high``): no row

pedestal (DAC and trip reference with the front end)
----------------------------------------------------

================  =========  =========  ======  =========
Crossing          spread_mv  offset_mv  gain    dac_reach
================  =========  =========  ======  =========
ss_hot_1v62       0.3838     -1.904     0.9798  0.9919
ff_hot_1v62       4.918      -3.136     0.9661  0.9872
ss_cold_1v98      0.2477     -0.9895    0.9801  0.9922
ss_passives_low   0.5091     -1.905     0.9665  0.9862
ff_passives_high  0.1306     -2.024     0.9809  0.9928
================  =========  =========  ======  =========

Rows, as signoff printed them:

- ss_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/pedestal_ss_hot_1v62``): ``pedestal_spread`` met on the schematic: 0.3838 mV (at most 0.5) at ss_hot_1v62; ``pedestal_spread_stretch`` missed on the schematic: 0.3838 mV (at most 0.2) at ss_hot_1v62
- ff_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/pedestal_ff_hot_1v62``): ``pedestal_spread`` missed on the schematic: 4.918 mV (at most 0.5) at ff_hot_1v62; ``pedestal_spread_stretch`` missed on the schematic: 4.918 mV (at most 0.2) at ff_hot_1v62; signoff sim exited with 1
- ss_cold_1v98 (revision f482353 with uncommitted changes, ``build/crossings/pedestal_ss_cold_1v98``): ``pedestal_spread`` met on the schematic: 0.2477 mV (at most 0.5) at ss_cold_1v98; ``pedestal_spread_stretch`` missed on the schematic: 0.2477 mV (at most 0.2) at ss_cold_1v98
- ss_passives_low (revision f482353 with uncommitted changes, ``build/crossings/pedestal_ss_passives_low``): ``pedestal_spread`` missed on the schematic: 0.5091 mV (at most 0.5) at ss_passives_low; ``pedestal_spread_stretch`` missed on the schematic: 0.5091 mV (at most 0.2) at ss_passives_low; signoff sim exited with 1
- ff_passives_high (revision f482353 with uncommitted changes, ``build/crossings/pedestal_ff_passives_high``): ``pedestal_spread`` met on the schematic: 0.1306 mV (at most 0.5) at ff_passives_high; ``pedestal_spread_stretch`` met on the schematic: 0.1306 mV (at most 0.2) at ff_passives_high

convert_fast (whole converter with its logic)
---------------------------------------------

================  =======  ==============  ==========
Crossing          inl_lsb  gain_error_pct  offset_lsb
================  =======  ==============  ==========
ss_hot_1v62       0.4643   2.066           -11.58
ff_hot_1v62       0.5833   3.31            -19.2
ss_cold_1v98      0.4167   2.022           -10.73
ss_passives_low   0.6071   3.503           -18.94
ff_passives_high  0.3095   1.943           -10.95
================  =======  ==============  ==========

Rows, as signoff printed them:

- ss_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/convert_fast_ss_hot_1v62``): ``conversion_typical`` met on the schematic: 0.4643 LSB (at most 3) at ss_hot_1v62; ``linearity`` met on the schematic: 0.4643 LSB (at most 3) at ss_hot_1v62
- ff_hot_1v62 (revision f482353 with uncommitted changes, ``build/crossings/convert_fast_ff_hot_1v62``): ``conversion_typical`` met on the schematic: 0.5833 LSB (at most 3) at ff_hot_1v62; ``linearity`` met on the schematic: 0.5833 LSB (at most 3) at ff_hot_1v62
- ss_cold_1v98 (revision f482353 with uncommitted changes, ``build/crossings/convert_fast_ss_cold_1v98``): ``conversion_typical`` met on the schematic: 0.4167 LSB (at most 3) at ss_cold_1v98; ``linearity`` met on the schematic: 0.4167 LSB (at most 3) at ss_cold_1v98
- ss_passives_low (revision f482353 with uncommitted changes, ``build/crossings/convert_fast_ss_passives_low``): ``conversion_typical`` met on the schematic: 0.6071 LSB (at most 3) at ss_passives_low; ``linearity`` met on the schematic: 0.6071 LSB (at most 3) at ss_passives_low
- ff_passives_high (revision f482353 with uncommitted changes, ``build/crossings/convert_fast_ff_passives_high``): ``conversion_typical`` met on the schematic: 0.3095 LSB (at most 3) at ff_passives_high; ``linearity`` met on the schematic: 0.3095 LSB (at most 3) at ff_passives_high
