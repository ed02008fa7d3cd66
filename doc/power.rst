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
     - 277.2
     - 242.5
     - 262.5
     - 205.9
     - 222.5
     - 218.4
     - 1.179
     - 1.063
   * - ss
     - 429.4
     - 373.5
     - 402.6
     - 310.7
     - 332.7
     - 332.0
     - 1.208
     - 1.073
   * - fs_hot
     - 343.8
     - 297.6
     - 324.9
     - 253.2
     - 271.9
     - 264.2
     - 1.196
     - 1.078
   * - ff_hot
     - 187.8
     - 166.2
     - 181.7
     - 147.3
     - 156.8
     - 159.7
     - 1.118
     - 1.040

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
     - 0.249
     - 0.002
     - 0.248
     - 0.695
     - 0.384
   * - ANQ_GDFF_1 awake
     - 2.795
     - 2.430
     - 0.364
     - 4.221
     - 3.793
   * - sg13g2_dfrbp_1 clocked
     - 2.702
     - 2.211
     - 0.491
     - 4.727
     - 4.161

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
     - 0.089
     - 0.093
     - 0.001
     - 0.001
     - 0.165
     - 0.147
   * - ss
     - 0.090
     - 0.095
     - 0.004
     - 0.004
     - 0.165
     - 0.149
   * - fs_hot
     - 0.093
     - 0.097
     - 0.009
     - 0.010
     - 0.173
     - 0.155
   * - ff_hot
     - 0.112
     - 0.122
     - 0.042
     - 0.050
     - 0.222
     - 0.206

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
     - 3.19 / 2.69
     - 3.13 / 2.70 (0.979)
     - 3.15 / 2.77 (0.985)
     - 1.06 / 0.75 (0.331)
   * - 1111111111111111 (p2)
     - 2.69 / 2.20
     - 2.67 / 2.26 (0.992)
     - 2.79 / 2.43 (1.035)
     - 0.25 / 0.01 (0.094)
   * - 0000000000000000 (p3)
     - 2.69 / 2.20
     - 2.67 / 2.26 (0.993)
     - 2.79 / 2.43 (1.039)
     - 0.25 / 0.01 (0.094)
   * - 1111010110010000 (p4)
     - 4.72 / 4.15
     - 4.52 / 4.04 (0.958)
     - 4.21 / 3.79 (0.893)
     - 3.48 / 2.97 (0.738)
   * - 1010101010101010 (p5)
     - 6.74 / 6.10
     - 6.37 / 5.82 (0.944)
     - 5.64 / 5.15 (0.836)
     - 5.64 / 5.15 (0.836)

At 400 MHz, at tt:

.. list-table::
   :header-rows: 1

   * - Pattern
     - sg13g2_dfrbp_1
     - ANQ_TGFF_1
     - ANQ_GDFF_1, SLEEP low
     - ANQ_GDFF_1, gated
   * - 0100000000000000 (p1)
     - 12.78 / 10.75
     - 12.51 / 10.81 (0.979)
     - 12.54 / 11.03 (0.981)
     - 4.23 / 2.98 (0.331)
   * - 1111111111111111 (p2)
     - 10.77 / 8.81
     - 10.68 / 9.05 (0.992)
     - 11.10 / 9.65 (1.031)
     - 1.00 / 0.02 (0.093)
   * - 0000000000000000 (p3)
     - 10.74 / 8.79
     - 10.66 / 9.03 (0.992)
     - 11.12 / 9.66 (1.035)
     - 1.00 / 0.02 (0.093)
   * - 1111010110010000 (p4)
     - 18.85 / 16.59
     - 17.98 / 16.08 (0.954)
     - 16.75 / 15.05 (0.889)
     - 13.83 / 11.76 (0.734)
   * - 1010101010101010 (p5)
     - 26.94 / 24.38
     - 25.39 / 23.22 (0.942)
     - 22.45 / 20.49 (0.833)
     - 22.45 / 20.49 (0.833)

At 1 GHz, at tt:

.. list-table::
   :header-rows: 1

   * - Pattern
     - sg13g2_dfrbp_1
     - ANQ_TGFF_1
     - ANQ_GDFF_1, SLEEP low
     - ANQ_GDFF_1, gated
   * - 0100000000000000 (p1)
     - 31.79 / 26.74
     - 31.25 / 27.03 (0.983)
     - 31.43 / 27.66 (0.989)
     - 10.82 / 7.77 (0.340)
   * - 1111111111111111 (p2)
     - 26.79 / 21.93
     - 26.69 / 22.63 (0.996)
     - 27.87 / 24.26 (1.040)
     - 2.78 / 0.40 (0.104)
   * - 0000000000000000 (p3)
     - 26.73 / 21.87
     - 26.63 / 22.58 (0.997)
     - 27.88 / 24.27 (1.043)
     - 2.78 / 0.40 (0.104)
   * - 1111010110010000 (p4)
     - 46.90 / 41.27
     - 45.11 / 40.38 (0.962)
     - 42.08 / 37.83 (0.897)
     - 34.69 / 29.51 (0.740)
   * - 1010101010101010 (p5)
     - 67.00 / 60.61
     - 63.58 / 58.16 (0.949)
     - 56.26 / 51.38 (0.840)
     - 56.26 / 51.38 (0.840)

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
     - 1.208
     - ss
     - met
   * - idle_ratio_gdff_1
     - at most 0.3
     - 0.112
     - ff_hot
     - met
   * - idle_to_kit_gdff_1
     - at most 0.25
     - 0.122
     - ff_hot
     - met
   * - activity_low_gdff_1
     - at most 0.35
     - 0.331
     - tt
     - met
   * - activity_full_gdff_1
     - at most 1.5
     - 0.836
     - tt
     - met

Before and after the clock path change
--------------------------------------

ANQ_GDFF_1 now stops its clock input inverter while asleep, with an nmos footer on SLEEPB, and its clock path is sized for power and clock-to-Q (doc/clock_path.rst). The first column comes from benches/power/figures_first_drawing.csv, whose first line names its run, and the second from the run of this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ANQ_GDFF_1 asleep, with pins (uW)
     - 1.163
     - 0.2493
   * - ANQ_GDFF_1 asleep, VDD alone (uW)
     - 0.728
     - 0.00164
   * - ANQ_GDFF_1 awake, with pins (uW)
     - 3.03
     - 2.795
   * - ANQ_GDFF_1 awake, VDD alone (uW)
     - 2.595
     - 2.43
   * - CLK pin of ANQ_GDFF_1 awake (uW)
     - 0.4355
     - 0.3643
   * - sg13g2_dfrbp_1 clocked, with pins (uW)
     - 2.705
     - 2.702
   * - asleep over awake
     - 0.3848
     - 0.08927
   * - asleep over sg13g2_dfrbp_1
     - 0.431
     - 0.09251
   * - pattern 0100000000000000 at 100 MHz over sg13g2_dfrbp_1
     - 0.5799
     - 0.331
   * - pattern 1010101010101010 at 100 MHz over sg13g2_dfrbp_1
     - 0.8907
     - 0.8362
   * - ANQ_GDFF_1 clock-to-Q, Q rising (ps)
     - 296
     - 277.2
   * - ANQ_GDFF_1 clock-to-Q, Q falling (ps)
     - 253.8
     - 242.5
   * - sg13g2_dfrbp_1 clock-to-Q, Q rising (ps)
     - 222.5
     - 222.5
   * - sg13g2_dfrbp_1 clock-to-Q, Q falling (ps)
     - 218.4
     - 218.4
   * - clock-to-Q over sg13g2_dfrbp_1
     - 1.247
     - 1.179
   * - row tcq_gdff_1, worst corner
     - 1.276
     - 1.208
   * - row idle_ratio_gdff_1, worst corner
     - 0.4066
     - 0.1123
   * - row idle_to_kit_gdff_1, worst corner
     - 0.4511
     - 0.1218
   * - row activity_low_gdff_1, worst corner
     - 0.5799
     - 0.331
   * - row activity_full_gdff_1, worst corner
     - 0.8907
     - 0.8362

Second methods
--------------

tests/second_method/test_power_benches.py compares, after each signoff run in CI, the clock-to-Q of the tcq bench with a plain ngspice run of the same deck, the awake VDD power and the CLK pin power of the idle bench with C V^2 f from the extracted capacitance of the clock nets and their gate and junction loads, and the asleep VDD power with the leakage of a DC operating point plus C V^2 f of CKB. The same tests fail the calculation with one clock net left out or with a factor of 2.
