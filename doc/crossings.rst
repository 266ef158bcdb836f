.. --------------------------------------------------------------------------
.. crossings.rst  the blocks at the crossings of the corners
.. --------------------------------------------------------------------------

Crossings and mismatch
======================

1. Crossings
------------

The four corners of the specification pair slow devices with high resistors
and fast devices with low ones. Each block's shortest bench was also run once
at the crossings that the specification's ranges allow, by ``make crossings``
(``studies/crossings_*.toml`` add these corners to the sign-off
configurations). The crossings are:

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 16

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, MIMs
   * - ss_hot_rlow
     - ss
     - 1.62 V
     - 105 C
     - low
   * - ff_cold_rhigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 105 C
     - nominal
   * - sf
     - sf
     - 1.80 V
     - 27 C
     - nominal
   * - fs
     - fs
     - 1.80 V
     - 27 C
     - nominal

The table below gives the figures of the whole IP (benches startup, cmpoff, cal
and amp of ``signoff/pelwideband.toml``, with stage1, stage2 and trim_dac
extracted and the other leaves as schematics) and of the drawn leaves alone
(their own configurations, extracted). The calibrated code is the one that the
state machine found in the cal bench.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 10 10

   * - Figure
     - ss_hot_rlow
     - ff_cold_rhigh
     - ff_hot_lowv
     - sf
     - fs
   * - Calibrated code (best of the sweep)
     - 14 (14)
     - 10 (11)
     - 12 (13)
     - 12 (12)
     - 10 (11)
   * - Cycles to DONE, after an OVR exit
     - 26, 28
     - 26, 28
     - 26, 28
     - 26, 28
     - 26, 28
   * - Supply power, mW
     - 25.5
     - 18.9
     - 22.0
     - 21.6
     - 21.8
   * - S21 least over 2-4 GHz, dB
     - 13.23
     - 12.95
     - 12.58
     - 13.23
     - 12.74
   * - S21 at 3 GHz, dB
     - 14.87
     - 14.61
     - 14.09
     - 14.73
     - 14.45
   * - S11 most over 2-4 GHz, dB
     - -6.97
     - -8.41
     - -7.39
     - -7.72
     - -8.07
   * - Rollett K least, 0.1-20 GHz
     - 80.3
     - 41.6
     - 47.5
     - 49.7
     - 57.0
   * - I0, uA; I0(105 C)/I0(-40 C)
     - 13.9; 1.411
     - 7.76; 1.362
     - 11.5; 1.404
     - 10.0; 1.389
     - 10.2; 1.377
   * - bias_gen settling after a 1 us ramp, us
     - 0
     - 0.004
     - 0
     - 0.001
     - 0.002
   * - Comparator trip offset (no mismatch), mV; decision, ns
     - -0.44; 32
     - -1.17; 33
     - -0.65; 35
     - -0.54; 30
     - -0.78; 32
   * - stage1 alone: gm_r RS at code 12's tail (row 2.0-4.0)
     - 2.17
     - 3.34
     - 2.52
     - 2.81
     - 2.70
   * - stage2 alone: S21 at 3 GHz, dB (row at least 3.8)
     - 3.30, missed
     - 7.61
     - 4.54
     - 5.69
     - 5.36
   * - trim_dac alone: INL, LSB (row at most 0.5)
     - 0.40
     - 0.10
     - 0.32
     - 0.16
     - 0.25

Every block works at every crossing, and the IP's rows hold there. The one
miss is stage2 alone at ss_hot_rlow: its own row guards the wiring loss of the
drawn stage at its three corners, with the bias held at code 12's unit
current, and at low resistors RD and the stage's gain fall with them. In the
IP the loop raises the code to 14 there and S21 stays above 13 dB. Since
stage2 has 116 fingers and RD of 21 units, stage2 alone reads 5.68 dB there
(``signoff sim studies/crossings_stage2.toml stage2_rf``, extracted), and 6.96
to 9.95 dB at the other crossings; stage1 alone reads 2.17 to 3.32. The IP's
benches have not been rerun at the crossings with these stages.

2. Mismatch of the trimmed gain
-------------------------------

The amp bench was run over 10 mismatch samples at tt by ``make mismatch``
(``studies/mismatch_amp.toml``), extracted leaves as above. The calibrated
code ranges from 10 to 14. S21 at 3 GHz after calibration ranges from 14.15
to 15.36 dB, with a mean of 14.89 dB and a sample standard deviation of
0.45 dB; the least S21 over the band ranges from 12.56 to 13.76 dB.
