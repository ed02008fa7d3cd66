.. Written by python3 -m anquo.powerdoc from the bench logs of the last signoff run; do not edit.

Power and delay of the drawn cells
==================================

This page compares ANQ_GDFF_1 and ANQ_TGFF_1 with the kit's sg13g2_dfrbp_1 in power and clock-to-Q. Every figure comes from the benches tcq, idle_gdff_1 and activity, which ``signoff run signoff/anquo.toml`` simulates on the extracted netlists of all three cells. The figures here come from the run of 2026-12-20 with signoff 1.6c, on the sources committed with this page.

How the benches count power
---------------------------

In the idle and activity benches every input of a cell under test, RESET_B and a SLEEP held low among them, is driven by a kit buffer (sg13g2_buf_2) on its own supply, and Q carries 10 fF. A figure with pins is the cell's own VDD power plus, for every input, the power of its buffer less that of the same buffer unloaded on the same waveform. Flip-flop comparisons count the clock and data drivers in this way, so that energy moved into the clock tree is not hidden. The benches also give the VDD power alone for the datasheet.

The buffers see straight ramps of 100 ps from 20 to 80 %. Each power bench runs with a maximum step of 50 ps and trtol=1, and the clock-to-Q bench with a maximum step of 5 ps. benches/power/step_study.txt, which benches/power/step_study.py writes, gives the error of each setting against a run at a finer step.

Clock-to-Q
----------

The tcq bench drives CLK and D of each cell with straight ramps of 100 ps from 20 to 80 % and loads Q with 10 fF. ANQ_GDFF_1 and ANQ_TGFF_1 capture on the falling CLK edge and sg13g2_dfrbp_1 on the rising one. You read each delay from CLK at half VDD to Q at half VDD, for a captured 1 (Q rising) and a captured 0 (Q falling). The ratio divides the mean of both edges by that of sg13g2_dfrbp_1.

.. list-table::
   :header-rows: 1

   * - Corner
     - ANQ_GDFF_1 rise (ps)
     - ANQ_GDFF_1 fall (ps)
     - ANQ_TGFF_1 rise (ps)
     - ANQ_TGFF_1 fall (ps)
     - sg13g2_dfrbp_1 rise (ps)
     - sg13g2_dfrbp_1 fall (ps)
     - ANQ_GDFF_1 ratio
     - ANQ_TGFF_1 ratio
   * - tt
     - 296.0
     - 253.8
     - 277.9
     - 206.3
     - 222.5
     - 218.4
     - 1.247
     - 1.098
   * - ss
     - 458.2
     - 390.2
     - 427.2
     - 309.8
     - 332.7
     - 332.0
     - 1.276
     - 1.109
   * - fs_hot
     - 367.2
     - 311.4
     - 344.4
     - 253.3
     - 271.9
     - 264.2
     - 1.266
     - 1.115
   * - ff_hot
     - 201.8
     - 176.0
     - 194.7
     - 149.5
     - 156.8
     - 159.7
     - 1.194
     - 1.088

Idle power
----------

The idle bench runs CLK at 100 MHz. After one settling cycle that stores D, ANQ_GDFF_1 goes to sleep in the next high phase, or stays awake throughout, and sg13g2_dfrbp_1 is clocked. The bench measures 4 cycles from the first CLK fall after the settling cycle. D is held at 0 and at 1, and the tables give the worse of the two. For the datasheet, D also toggles at a quarter of the clock. The table gives the figures at tt.

.. list-table::
   :header-rows: 1

   * - Cell and mode
     - D held, with pins (uW)
     - D held, VDD alone (uW)
     - CLK pin (uW)
     - D toggling, with pins (uW)
     - D toggling, VDD alone (uW)
   * - ANQ_GDFF_1 asleep
     - 1.163
     - 0.728
     - 0.435
     - 1.665
     - 1.159
   * - ANQ_GDFF_1 awake
     - 3.030
     - 2.595
     - 0.436
     - 4.527
     - 4.020
   * - sg13g2_dfrbp_1 clocked
     - 2.705
     - 2.213
     - 0.492
     - 4.730
     - 4.162

The ratios below count the pins. The VDD-alone ratios are given for comparison with figures that leave the clock driver out.

.. list-table::
   :header-rows: 1

   * - Corner
     - asleep over awake
     - asleep over sg13g2_dfrbp_1
     - asleep over awake, VDD alone
     - asleep over sg13g2_dfrbp_1, VDD alone
     - asleep over awake, D toggling
     - asleep over sg13g2_dfrbp_1, D toggling
   * - tt
     - 0.385
     - 0.431
     - 0.282
     - 0.330
     - 0.368
     - 0.352
   * - ss
     - 0.388
     - 0.441
     - 0.289
     - 0.344
     - 0.371
     - 0.358
   * - fs_hot
     - 0.385
     - 0.432
     - 0.285
     - 0.335
     - 0.374
     - 0.357
   * - ff_hot
     - 0.407
     - 0.451
     - 0.318
     - 0.367
     - 0.423
     - 0.397

Activity
--------

The activity bench applies the paper's five 16-cycle patterns (section Simulation Conditions of the reference paper) at three clock frequencies, after one settling cycle that stores the pattern's last bit. ANQ_GDFF_1 runs twice, once with SLEEP held low and once gated, with SLEEP asserted in each cycle whose data equals the stored bit. SLEEP changes in the middle of the CLK high phase and D in the middle of the low phase. The window of 16 cycles starts after the first capture that follows the settling cycle, so it holds one whole period of the repeating pattern and ends in the state it starts in. Each cell reports its power with pins and, after the slash, its VDD alone, in uW, and the ratio with pins to sg13g2_dfrbp_1. The bench fails, rather than printing a figure, when a cell does not hold the pattern's bit at the end of a window.

At 100 MHz, at tt:

.. list-table::
   :header-rows: 1

   * - Pattern
     - sg13g2_dfrbp_1
     - ANQ_TGFF_1
     - ANQ_GDFF_1, SLEEP low
     - ANQ_GDFF_1, gated
   * - 0100000000000000 (p1)
     - 3.20 / 2.69
     - 3.32 / 2.84 (1.036)
     - 3.39 / 2.94 (1.059)
     - 1.86 / 1.36 (0.580)
   * - 1111111111111111 (p2)
     - 2.70 / 2.21
     - 2.86 / 2.39 (1.058)
     - 3.03 / 2.59 (1.121)
     - 1.16 / 0.73 (0.430)
   * - 0000000000000000 (p3)
     - 2.69 / 2.20
     - 2.85 / 2.39 (1.058)
     - 3.02 / 2.58 (1.120)
     - 1.16 / 0.73 (0.431)
   * - 1111010110010000 (p4)
     - 4.72 / 4.16
     - 4.72 / 4.19 (0.999)
     - 4.52 / 4.01 (0.956)
     - 3.93 / 3.25 (0.833)
   * - 1010101010101010 (p5)
     - 6.75 / 6.11
     - 6.59 / 5.99 (0.976)
     - 6.01 / 5.43 (0.891)
     - 6.01 / 5.43 (0.891)

At 400 MHz, at tt:

.. list-table::
   :header-rows: 1

   * - Pattern
     - sg13g2_dfrbp_1
     - ANQ_TGFF_1
     - ANQ_GDFF_1, SLEEP low
     - ANQ_GDFF_1, gated
   * - 0100000000000000 (p1)
     - 12.81 / 10.77
     - 13.24 / 11.32 (1.034)
     - 13.52 / 11.71 (1.055)
     - 7.43 / 5.45 (0.580)
   * - 1111111111111111 (p2)
     - 10.80 / 8.84
     - 11.39 / 9.54 (1.055)
     - 12.05 / 10.32 (1.116)
     - 4.64 / 2.91 (0.430)
   * - 0000000000000000 (p3)
     - 10.77 / 8.81
     - 11.37 / 9.52 (1.056)
     - 12.02 / 10.28 (1.116)
     - 4.64 / 2.91 (0.431)
   * - 1111010110010000 (p4)
     - 18.88 / 16.62
     - 18.80 / 16.69 (0.996)
     - 18.00 / 15.98 (0.953)
     - 15.66 / 12.93 (0.830)
   * - 1010101010101010 (p5)
     - 26.96 / 24.39
     - 26.27 / 23.90 (0.975)
     - 23.97 / 21.67 (0.889)
     - 23.97 / 21.67 (0.889)

At 1 GHz, at tt:

.. list-table::
   :header-rows: 1

   * - Pattern
     - sg13g2_dfrbp_1
     - ANQ_TGFF_1
     - ANQ_GDFF_1, SLEEP low
     - ANQ_GDFF_1, gated
   * - 0100000000000000 (p1)
     - 31.85 / 26.79
     - 33.11 / 28.33 (1.039)
     - 33.89 / 29.39 (1.064)
     - 18.49 / 13.55 (0.581)
   * - 1111111111111111 (p2)
     - 26.84 / 21.97
     - 28.49 / 23.88 (1.062)
     - 30.23 / 25.92 (1.126)
     - 11.51 / 7.20 (0.429)
   * - 0000000000000000 (p3)
     - 26.78 / 21.91
     - 28.44 / 23.83 (1.062)
     - 30.14 / 25.83 (1.125)
     - 11.51 / 7.20 (0.430)
   * - 1111010110010000 (p4)
     - 47.03 / 41.39
     - 47.15 / 41.88 (1.003)
     - 45.17 / 40.13 (0.960)
     - 39.34 / 32.50 (0.837)
   * - 1010101010101010 (p5)
     - 67.18 / 60.77
     - 65.85 / 59.91 (0.980)
     - 60.17 / 54.40 (0.896)
     - 60.17 / 54.40 (0.896)

Specification rows
------------------

These are the specification's rows that the three benches bind, with the worst value of the run over the corners where each row holds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Status
   * - tcq_gdff_1
     - at most 1.25
     - 1.276
     - ss
     - not met, listed in signoff/pending
   * - idle_ratio_gdff_1
     - at most 0.3
     - 0.407
     - ff_hot
     - not met, listed in signoff/pending
   * - idle_to_kit_gdff_1
     - at most 0.25
     - 0.451
     - ff_hot
     - not met, listed in signoff/pending
   * - activity_low_gdff_1
     - at most 0.35
     - 0.580
     - tt
     - not met, listed in signoff/pending
   * - activity_full_gdff_1
     - at most 1.5
     - 0.891
     - tt
     - met

Second methods
--------------

tests/second_method/test_power_benches.py compares, after each signoff run in CI, the clock-to-Q of the tcq bench with a plain ngspice run of the same deck, the awake VDD power and the CLK pin power of the idle bench with C V^2 f from the extracted capacitance of the clock nets and their gate and junction loads, and the asleep VDD power with the leakage of a DC operating point plus C V^2 f of CKB. The same tests fail the calculation with one clock net left out or with a factor of 2.
