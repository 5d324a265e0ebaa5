Design review
=============

The design review of hyaline-loop found the faults below in the plan of ``ctdsm``. Findings R1 to R12 came from the first reading of the plan, R13 to R20 from the reading after the first cell, R21 to R26 from the reading after the loop model and the jitter study, R27 to R34 from the reading after the optimised ``ota`` and the comparator, when the integrating capacitors came to be trimmed, R35 to R37 from the calibration rounds of the optimiser, and R38 and R39 from the bias cell. S1 to S5 are the cases of a second reading of the plan against the specification.

Each row gives the case in which the plan would fail, its severity, the fix, and what covers the fix today. Severity is high where a binding row or a planted fault would be missed or the block would not work, medium where a margin or a study figure is at stake, and low otherwise. Where the part that answers a finding is not built yet, the row of ``signoff/pending`` that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1, the resonator closes a positive loop
     - Both integrators invert, so a resistor from ``v2`` into the first virtual ground puts the resonator poles on the real axis and one NTF zero outside the unit circle, about 8 dB of in-band noise at every corner.
     - high
     - The resonator drives the first ``ota``'s non-inverting input from a divider between ``v2`` and ``vcm``, with the signs taken from the generated netlist.
     - ``tests/test_loop_spice.py`` runs the resonator of the loop file in ngspice ``.pz``; the reversed divider gives real poles and fails the check, and ngspice agrees with the loop model's eigenvalues. The poles of the loop derived for the trimmed span lie 6.28% off the imaginary axis against 2%, a listed miss, pending ``hyaline:study:resonator_damping`` (Loop model, Resonator damping).
   * - R2, the DAC dump moves ``vcm``
     - A single-ended DAC dumping into ``vcm`` puts about 20 uA into it each period; a 500 kOhm divider moves by volts, and a stiff one costs over 1.8 mA at 3.6 V.
     - high
     - ``vcm`` is driven by an ``ota`` follower, and the DAC dumps into the rails through cascoded switches.
     - The ``loop`` bench measures the follower use of ``ota`` and holds its margin in ``pm_deg`` (row ``ota_pm``). The DAC is pending ``hyaline:build:dac`` and the divider ``hyaline:build:bias``.
   * - R3, the delay bench can't see the comparator's delay
     - Timed at ``dout``, the delay is half a period plus the latch delay at every input, so d1 fits to 0, x1 is undefined, and a row against the half period always or never fails.
     - high
     - The bench times the SR-latch output from the rising edge, fits d0, d1 and x1 there, and reports the falling-edge delay to ``dout`` on its own.
     - The fit of d0, d1 and x1 to a table of delay against input is built and fails on a constant table (``tests/test_delay.py``), and ``make delay`` shows the input below which the ``ctdsm`` comparator misses the retiming edge for given d0, d1 and x1 (Comparator delay study). The ``delay`` bench times the SR-latch net ``decision`` from the rising edge on the extracted ``comparator`` and ``dout`` from the falling edge on its own, and its fit goes into the comparator record (Comparator, Delay bench). The row ``regeneration`` misses at the low input common mode and is pending ``ctdsm:spec:regeneration``; the rest of the cell is pending ``hyaline:build:comparator``.
   * - R4, full scale and RC move by 2.6 over the corners
     - With the DAC current from a fixed reference, FS follows ``r1``: at ff and 125 C the -6 dBFS tone is -2.6 dBFS at RC 0.59, past the stable range, and at ss and -40 C it is -8.7 dBFS at RC 1.55, about 6 dB lost.
     - high
     - The DAC current is a fraction of ``vdd`` across a resistor matched to ``r1``, and the loop model chooses the NTF over RC 0.59 to 1.55 with an overload case.
     - ``make loop`` derives the loop with FS a fraction of ``vdd``, now for the trimmed span RC 0.9 to 1.1 (R33), with stability, swing and overload recovery at its fast end and at both ends of the reset code's span, held against the loop file by ``tests/test_loop_file.py``. The DAC reference is pending ``hyaline:build:bias``.
   * - R5, nominal values have no source a bench can read
     - FS was to be read from a datasheet of the last sign-off run, which a clean clone lacks, and the ``iq`` bench can't find the mismatch-free current inside a mismatch sample.
     - high
     - Step 4 writes a design parameter file with FS, the bias values and the mismatch-free quiescent current at each corner.
     - The design parameter file is read by the ``iq`` post script (``tests/test_benches.py``) and by the ``loop`` and ``swing`` benches. Its currents come from the sizing record, held against the schematic within 2% (``tests/test_record.py``) and the extracted ``ota`` within 5% (``tests/test_design_extracted.py``). Its loop values, FS and tone frequency come from the loop file, and the build fails without one (``tests/test_bench_loads.py``).
   * - R6, the Monte Carlo row was judged at one corner
     - A row with samples and no corners runs at tt and 27 C only.
     - high
     - The locked ``iq_mc`` row names all seven corners.
     - Row ``iq_mc`` of the specification, run at the seven corners by ``signoff run signoff/ctdsm.toml``.
   * - R7, the OTA was sized at 2.7 V only
     - At ff and 3.6 V both pairs conduct fully and the phase margin falls from 60 to about 45 degrees; at ss, -40 C and 2.7 V the PMOS pair has about 0.15 V of headroom, and the tables had no VSB.
     - high
     - Tables over VSB, and an optimiser that holds phase margin, gain and headroom at 2.7 V and 3.6 V at every corner.
     - Rows ``ota_gain_low``, ``ota_gain_high``, ``ota_pm`` and ``swing_low`` run at 2.7 V and 3.6 V at every corner. ``make tables`` sweeps both devices over VSB from 0 to 1.5 V in 0.25 V steps, held against direct operating points off the grid within 2% by ``tests/test_gmid.py`` (gm/ID tables). The hand equations of ``ota`` on the tables are held against ``signoff sim`` at tt and ff_cold by ``tests/test_gmid_ota.py`` (gm/ID tables, OTA hand equations). The optimiser is pending ``hyaline:build:optimiser``.
   * - R8, two planted faults could not fail
     - In fixed-ON RZ both edge errors are equal, so exchanging them changes nothing; the quartered output NMOS was to be caught by swing figures that no row held, on an unloaded bench.
     - high
     - The fixed-ON fault exchanges the roles of the edges, both models read one list of edge errors, and the loaded ``swing`` bench feeds the own row ``swing_low``.
     - Fault ``fixed_on_swap`` fails ``make jitter-check`` on the fixed-ON points of all four loops of the jitter study. ``swing`` carries the integrator load and the DAC current, and ``swing_low`` holds its low swing. The quartered NMOS is covered under R13.
   * - R9, the fault pass overruns CI
     - The halved-resistor fault against ``spec:sndr`` runs seven extracted ``fft`` runs on one core, 44 to 89 minutes.
     - high
     - The fault runs against the own row ``sndr_typical`` at tt only, and one extracted ``fft`` run must stay below 9 minutes.
     - Pending ``hyaline:build:row_sndr_typical``, ``hyaline:build:fault_resistor_halved`` and ``hyaline:build:ci_time``.
   * - R10, seven extracted transients exhaust memory
     - ngspice in batch keeps every vector, about 4 GB a run, 30 GB for seven.
     - high
     - Transient decks save only the vectors they measure.
     - Pending ``hyaline:build:bench_fft`` and ``hyaline:build:bench_supply``.
   * - R11, one record per point misses the 1 dB study target
     - One record scatters by about 1 dB, so a third to a half of the points would miss by chance and hide the fixed-ON fault.
     - high
     - Each point averages 32 records.
     - The loop model judges every point on the mean of 32 records (``tests/test_loop_file.py``). The jitter study averages 32 records at every point, seven levels in the report and three in ``make jitter-check`` (Jitter study).
   * - R12, the noise is not seen by the sign-off
     - The transient has no device noise, and thermal, OTA and DAC noise come to about -76 dBc, which matters at ss where the SQNR margin is least.
     - high
     - A ``.noise`` run of the loop filter, with the DAC switches replaced by shorts.
     - Pending ``hyaline:build:bench_noise``.
   * - R13, the quartered output NMOS can't fail the gain or swing rows
     - Extracted, the faulted ``ota`` still gives 86 dB at 0.3 V from ``vss`` while its quiescent current halves, and a fixed swing load under-loads the output at ff, 125 C and 3.6 V.
     - high
     - The swing bench's DAC current follows the corner and supply, the fault is entered against ``iq_mc`` as well, and the gain and swing entries stay as listed misses.
     - Fault ``output_nmos_quartered_iq`` is caught by ``iq_mc``, whose nominal comes from the sizing record and is byte-identical under the fault (``tests/test_record.py``). The DAC current of ``swing`` is held against a hand calculation (``tests/test_bench_loads.py``). The gain and swing entries are pending ``ctdsm:faults:output_nmos_quartered_gain`` and ``ctdsm:faults:output_nmos_quartered_swing`` with attempts 1 and 2 (ota, Planted fault).
   * - R14, an own merged-finger extraction would hide the halved-resistor fault
     - The sign-off refuses an own netlist that differs from the schematic as an error, and an error is no catch.
     - high
     - The benches simulate Magic's extraction, and run time comes from fewer fingers and the maximum step.
     - ``signoff/ctdsm.toml`` names no netlist of the project's own, so every bench simulates the sign-off's extraction. The fault is pending ``hyaline:build:fault_resistor_halved``.
   * - R15, the open-loop step comparison could never pass
     - With the bits from a recording, the integrators and the resonator accumulate any numerical difference, so outputs within 1 mV fail for every step.
     - high
     - The per-period charge into each integrating capacitor is compared, in-band spectrum below -85 dBFS.
     - Pending ``hyaline:build:ci_time``, whose reason holds the comparison.
   * - R16, the virtual-ground limit misses the DAC-edge spikes
     - Slope over 2 pi GBW gives 50 to 70 mV where the probe measured 150 mV spikes, and the second virtual ground heads for 2 I rz at every reversal whatever the GBW.
     - high
     - The edge term comes from an integrator transient at every corner and 3.6 V, and the rz step is a large-signal event of bounded cost in the loop model.
     - The rz step runs in the loop model's large-signal loop at RC 0.59 and 1.55, under 1 dB at both in the loop file (``make loop``, Loop model, Slew rate). The edge term is pending ``hyaline:build:optimiser``.
   * - R17, single records set limits by chance
     - Records scatter by 1.6 dB, so a limit picks a lucky record about one time in thirteen, and 3 dB of mean margin misses some corner on one landing in five.
     - high
     - Loop comparisons use the mean of 32 records, each corner is designed for 70 dB, and eight records a corner are run before a row counts as met.
     - Every comparison of the loop model uses 32 records, and the search scores on a seed of its own (Loop model). The eight records a corner stay in pending ``ctdsm:spec:sndr``.
   * - R18, the sign-off's corners don't see the resistor's temperature coefficient
     - ngspice drops the body's tc1, so the corners span RC 0.75 to 1.29 where silicon spans 0.59 to 1.55.
     - high
     - The loop model keeps the silicon span, and the crossings study runs the modulator at both ends with scaled resistors.
     - ``make loop`` takes the silicon span 0.59 to 1.55 through the trim: the code and residual at each untrimmed RC, and the reset code over effective RC 0.70 to 1.87 (Loop model, Trim and reset code). The crossings study is pending ``hyaline:build:study_crossings``.
   * - R19, the SQNR targets lay above the loop's ceiling
     - 75 dB at nominal and 71 dB at the ends came from single records, where a DT MOD2 loop averages at most 73.1 dB.
     - medium
     - Targets of 72 dB at nominal, 70 dB at RC 0.75 and 1.29 and 65 dB at 0.59 and 1.55, on averaged records.
     - The loop over the untrimmed span missed these targets at four of its five points after three attempts. The loop is now derived for the trimmed span with a target of 72 dB at each of RC 0.9, 0.95, 1, 1.05 and 1.1 with its amplifiers, which it meets at 73.29 dB at worst on 1,024 records (Loop model, Choice of the NTF), held against the pending list by ``tests/test_loop_file.py``.
   * - R20, the bias and DAC noise can use the whole allowance
     - An unfiltered 2 uA reference mirrored into an 8 uA DAC sink gave 120 uV in band at the input, against about 90 uV for all noise at 70 dB.
     - high
     - The DAC bias is filtered below the band and the sources degenerated or enlarged, 40 uV for ``bias`` and ``dac`` together.
     - Pending ``hyaline:build:bench_noise``, ``hyaline:build:row_noise_bias_dac``, ``hyaline:build:bias`` and ``hyaline:build:dac``.
   * - R21, the loop was derived for ideal amplifiers and needs 631 MHz
     - Amplifiers of 10 to 100 MHz cost 4.1 to 1.1 dB at RC 0.59, while the ``ota`` reaches about 10 MHz at 41 uA.
     - high
     - The loop is derived with its amplifiers, and every ``ota`` is biased from a constant-gm reference of ``res_xhigh_po`` with MiM Miller capacitors, so GBW goes as 1/(R C).
     - ``make loop`` derives the loop with two-pole amplifiers of G/rc and fits ``c2``, ``rz``, the divider and ``dac2_ratio`` to the ideal loop's pulse response, which gives G = 8 MHz for the trimmed span (Loop model, Amplifiers in the loop). The fit is held by ``tests/test_amplifiers.py`` and the model against ngspice by ``tests/test_amplifiers_spice.py``. The reference is pending ``hyaline:build:bias``.
   * - R22, the jitter study can't fail on the ``ctdsm`` loop
     - Every term of the ``ctdsm`` loop filter is of Table II, exact in the edge errors, and the DT model refuses a repeated pole at z = 1, so Table I's terms of order 2 and 3 run only in unit tests.
     - medium
     - The DT model expands poles at s = 0 into Table I's terms and takes a loop given as terms, held against its state-space model; the simulator and ``jitter.point`` take any loop given as a state-space model; the study adds ``ctdsm`` with both zeros at DC and Architectures A and B, and compares the two models open loop as well, driven from one set of decisions.
     - ``make jitter`` (Jitter study, seed 20261222) runs ``ctdsm_dc`` (Table I, orders 2 and 1) and Architecture A (orders 3, 2 and 1): their SNRs differ by at most 0.38 and 0.56 dB and their open-loop input error is at most 1.1e-5, against 1 dB and 1e-3. Fault ``table_one_half_sum_sign`` fails ``make jitter-check`` with an input error of 2.0 at the fixed-ON points, where the SNRs stay within 0.6 dB. ``tests/test_jitter.py`` holds Table I's terms of order 1 to 3, and an expansion with three poles at DC, against numerical integration, and fails terms that differ from the state-space model. The fixed-ON fault is caught on every loop (R8).
   * - R23, the tracking tolerance would have no width
     - With G the lowest passing GBW, a loop derived for G and run at 0.95 G already misses, and an optimiser checked within 25% can't hold 14 corner and supply points in such a window.
     - high
     - The window is set first, 0.8 to 1.2 of G and 55 to 75 degrees, and G is the lowest centre that passes over the whole window.
     - ``make loop`` sets the window first, costs it at 55, 75 and 85 degrees, and takes G as the lowest grid point whose window holds on 1,024 records (Loop model, Amplifiers in the loop); the window check and the worst pick are held by ``tests/test_amplifiers.py``. The optimiser is pending ``hyaline:build:optimiser``.
   * - R24, ``gbw_tracking`` would read the crossover
     - The crossover is 0.82 of the GBW at 55 degrees and 0.97 at 75, so a correct ``ota`` at 55 degrees fails an 11% window.
     - high
     - The row reads the GBW as f times the loop gain's magnitude at a fifth of the crossover.
     - The two-pole model's crossover at 0.82 and 0.97 of the GBW is held by ``tests/test_amplifiers.py``, and the ``loop`` bench's reading by ``tests/test_loop_probe.py`` against a two-pole stand-in of 55 degrees, within 3% of its GBW where the crossover reads 0.82. The row ``gbw_tracking`` is met on the extracted cells at the seven corners, 0.893 to 1.115 (the document bias, section GBW tracking).
   * - R25, gm goes as 1/R only at the reference's inversion level
     - A reference at gm/ID 9 with pairs at 22 gives gm as R^-1.4, so GBW times rc reads 0.88 and 1.24 in silicon at the corners of the span.
     - high
     - The reference transistor is a replica of the input pairs at their current density, tied in the optimiser, and the crossings study scales every ``res_xhigh_po``.
     - Pending ``hyaline:build:bias``, ``hyaline:build:optimiser`` and ``hyaline:build:study_crossings``.
   * - R26, the sign-off overstates slew at ss and -40 C
     - Silicon's reference current there is 0.79 to 0.85 of the simulator's, while the rz step goes with ``vdd``, and the pairs' linear range shrinks, so the rz step is worst at RC 1.55.
     - high
     - Slew limits at every RC with the bias scaling, the rz-step cost at RC 1.55 too, and the ``slew`` row at 1.27 times the limit at ss and -40 C.
     - ``make loop`` takes the slew limits at every RC of the span, referred to nominal RC as the bias scales them, and runs the rz step at both ends of the trimmed span, RC 0.9 and 1.1 (Loop model, Slew rate), held by ``tests/test_loop_file.py``. The row is pending ``hyaline:build:row_slew`` and the sizing ``hyaline:build:optimiser``.
   * - R27, the tuning search rounds down
     - The successive approximation keeps a bit while ``tune`` is high, so it ends at the largest code below a residual of 1: at untrimmed RC 1.399 it leaves 0.9025, under the ``rc_trim`` limit of 0.92.
     - high
     - The detector's threshold is 1.05 times nominal RC, half a step up, so the search picks the nearest code, and the crossings study runs ``tune`` at untrimmed RC 1.29 and 1.40.
     - ``hyaline_loop.loop.trim`` runs the search with the threshold at 1.05, and the loop file gives the code and residual at each untrimmed RC of its table; ``tests/test_trim.py`` holds each half-step boundary from both sides and the residual at 1.399 within 0.948 to 1.050. The detector is pending ``hyaline:build:rc_tune``, the bench ``hyaline:build:bench_tune`` and the row ``hyaline:build:row_rc_trim``.
   * - R28, a half-period charge takes the duty cycle into the residual
     - A 51/49 clock moves a half-period residual by 2%, and each nanosecond of skew between the charge switch and the comparator's edge by 0.8%.
     - high
     - The replica charges over a whole period and the detector decides every second period; ``tune`` runs at 45% and 55% duty cycle.
     - Pending ``hyaline:build:rc_tune`` and ``hyaline:build:bench_tune``.
   * - R29, the reset code's span was taken for the middle of the range
     - Code 8 is k = 1.2023, so the reset span is effective RC 0.709 to 1.864, and the search's first decision runs at 1.864.
     - high
     - Stability, rails and overload recovery at the reset code over effective RC 0.70 to 1.87.
     - ``make loop`` runs the loop at the reset code at effective RC 0.70, 0.9, 1.2, 1.55 and 1.87 on 1,024 records, all stable (Loop model, Trim and reset code), and the overload case at 0.70 and 1.87; ``hyaline-loop loop --reset`` runs the check on a loop file, and ``tests/test_trim.py`` holds it against a patched copy that is unstable at 0.70.
   * - R30, nmos trim switches open during the rz step
     - At ss, -40 C and 2.7 V a 10/0.5 um nmos switch rises from 3.05 kOhm at 1.35 V to 107 kOhm at 1.50 V, while the second virtual ground moves by 2 I rz at each DAC reversal.
     - high
     - Transmission gates only, sized over the virtual ground's whole excursion at every corner and supply.
     - Pending ``hyaline:build:trim_bank``.
   * - R31, the replica's mismatch has no budget
     - A 0.69 um wide 100 kOhm replica has 1.05% against ``r1``, which takes a residual of 0.949 to 0.917 at three sigma, and ``tune`` on copies outside the Monte Carlo would never see it.
     - high
     - The replica is drawn from the units of ``r1``, wide enough for about 0.2% against it, and ``tune`` runs in the seeded Monte Carlo against ``rc_trim``.
     - Pending ``hyaline:build:rc_tune`` and ``hyaline:build:row_rc_trim``.
   * - R32, the regeneration row asked for a decision the modulator never needs
     - The ``delay`` bench moved both inputs 1 V from ``vdd/2`` with a 10 uV difference, which the nmos StrongARM leaves undecided, while in ``ctdsm`` the input common mode stays within 5 mV of ``vdd/2`` below 10 mV of difference.
     - high
     - The row reads the delay with ``inm`` at ``vdd/2``, and ``hysteresis`` takes the worst preparation up to the largest input the loop gives one period before a small one.
     - Not yet answered: the row still reads the worst common mode and misses, pending ``ctdsm:spec:regeneration`` and ``hyaline:build:comparator``.
   * - R33, the untrimmed loop misses the SNDR row before any device noise
     - The loop derived over RC 0.59 to 1.55 gives 63.8 dB of SQNR at RC 0.59, and with a C-only trim the GBW is off the trimmed loop by k.
     - high
     - The capacitors and the reference's resistor are trimmed with one code, and the loop is derived for the residual span 0.9 to 1.1.
     - ``make loop`` derives the loop for RC 0.9 to 1.1 at 73.29 to 74.52 dB with its amplifiers at G/rc on 1,024 records, where the loop before gave 69.35 to 70.88 dB (Loop model, Choice of the NTF), and writes the banks of ``c1`` and ``c2``. The banks are pending ``hyaline:build:trim_bank`` and the trimmed reference ``hyaline:build:bias``.
   * - R34, the loop file's NTF is not the loop that is built
     - The file named zeros at 31.74 kHz while the built resonator sat at 15.5 kHz, because the solve matched only the sum of the resonator's poles.
     - medium
     - The loop file states the NTF as built, from its pulse response, beside the target.
     - The solve now matches the resonator's angle, and the loop file gives the NTF as built, zeros at 19.61 kHz against the target's 21.49 kHz at a match RC of 0.913 (Loop model, NTF as built); ``tests/test_loop_model.py`` holds the computed NTF of an exactly solved loop to its target within 1e-6 and ``tests/test_loop_file.py`` the file's figures to a fresh computation.
   * - R35, the ramp term took the GBW for the integrator's crossover
     - The study's virtual-ground ramp divided the output slope by 2 pi gm over the Miller capacitors, which on the sizes of calibration round 1 is about 1.5 times the first integrator's crossover (15.1 against 10.2 MHz by hand at tt, 3.6 V), so it gave 22.3 mV where the ``step`` bench read 35.2 mV on the schematic, and held the pairs' linear range against too small a figure.
     - high
     - The ramp term divides by the first integrator's calibrated crossover, and the spike at a DAC edge is held beside it.
     - ``ota.excursion`` takes the crossover (the document gm/ID tables, section Virtual-ground excursion), ``tests/test_step_bench.py`` holds the hand ramp within 15% of the bench, where it was a listed miss, and the study holds the edge term from the step bench's edge scale (the document optimiser, section Virtual-ground edge).
   * - R36, the first ota's flicker noise was unbounded
     - The study held no noise figure, and on the sizes of calibration round 1 the first ota's input-referred noise from 1.46 to 31.25 kHz is 76.2 uV in a .noise run at tt, 2.7 V, mostly the flicker noise of an nmos pair of 0.84 by 0.75 um, against about 51 uV that the in-band budget leaves it.
     - high
     - Noise tables from .noise runs of single devices, a hand figure of the first ota's noise in band from them, and a limit of the study at 50 uV.
     - ``tests/test_gmid_noise.py`` holds the tables against a direct run, ``tests/test_ota_noise.py`` the hand figure against the .noise run of the first integrator within 30%, and the study holds the limit (the document optimiser, section Limits and margins).
   * - R37, the hand equations left out the node above the summing mirror
     - The nmos pair's inverting half reaches the mirror's gate ``x2`` through ``x1``, the drain of ``mp6``, and the floating source ``mp8`` and ``mn8``, but the five-node model carried no capacitance at ``x1``. The calibration then had to carry an error that grew with the class-AB devices and wiring on ``x1``: +0.2 to +3.0 degrees on run 5's extracted cell, +3.1 to +7.4 on round 1's and +5.8 to +11.3 on round 2's (``mp8`` of 7.6, 8.7 and 37.2 um, 93 fF of wiring on round 2's ``x1``), so each round's calibration missed the next design by up to 6.6 degrees.
     - high
     - ``x1`` solved in the mirror path: a pole at gm of ``mp8`` over its capacitance for the nmos half, and that capacitance seen at ``x2`` through the floating source.
     - ``ota.x1_node`` (the document optimiser, section Hand equations); with each cell's own wiring and no calibration the hand phase margins lie -3.8 to +2.7 degrees from the three extracted cells, which ``tests/test_against.py`` holds within 4 degrees, and ``tests/test_gmid_ota.py`` holds the node against a hand figure.
   * - R38, the body model of res_xhigh_po has a second solution
     - The kit's body resistance falls with the voltage across it, through a square root of the voltage squared, and reaches zero near 390 V across a unit of ``r1``'s size. Started from zero, Newton can land there: a transient of ``bias`` with 100 ns steps on a 1 us ramp settled with 1.9 kV across the DAC divider and no full-scale current, and the direct operating-point iteration overflowed the model in 4 of 60 mismatch samples. With ``iq`` biased from the cell, source stepping, a guess at the DAC reference's inputs and gmin stepping in fixed steps still voided 30 and 6 of its 280 mismatch runs and 40 of the first 241.
     - medium
     - The start-up bench steps at most a hundredth of its ramp, the ``bias`` and ``loop`` benches skip the direct iteration for gmin stepping, ``iq_supply`` guesses the DAC reference's inputs, and ``iq`` keeps its ideal source until every mismatch sample reaches its operating point.
     - ``benches/startup.sp`` and ``benches/bias.sp`` (the document bias, section Benches); a run on the second solution reads as a current that never started, which fails ``bias_startup``.
   * - R39, the reference current spreads in mismatch
     - Over 30 mismatch samples at tt on the extracted ``bias`` the sink currents spread with a sigma of 7.6 to 8.0%, of which 7.5% is common to the three sinks and about 2.5% lies between them. The constant-gm reference sets its current by a drop of 62 mV across ``r``, against which the threshold mismatch of the replica ``m1`` (17.6 um2) and ``m2`` and the mismatch of ``r`` (17 um2) weigh, so the spread adds to the quiescent spread of ``iq_mc`` and moves the GBW once the benches take their bias from the cell.
     - medium
     - None yet. ``r`` can be made wider, and the core can run several replicas in parallel at the same density, with each sink a single replica, at the cost of the core's current.
     - Pending ``hyaline:build:bias``.
   * - S1, device noise is outside the SNDR row
     - The ``fft`` bench is a noiseless transient, and a DAC source with a gain of 8 to the virtual ground needs only about 20 uV of gate noise to use the whole allowance at 65 dB.
     - high
     - A ``.noise`` run of the first integrator with ``r1``, the DAC, the bias and the divider, referred to the input.
     - Pending ``hyaline:build:bench_noise``.
   * - S2, the tone bin can put the harmonics out of band
     - With 4096 points the band ends at bin 32, so a tone above bin 10 loses its third harmonic and above 16 its second, which a single-ended design does not cancel.
     - high
     - The tone is at an odd bin of at most 9, and a higher bin is refused.
     - The loop model puts the tone at bin 7 and refuses an even or out-of-band bin (``tests/test_loop_model.py``). The bench is pending ``hyaline:build:bench_fft``.
   * - S3, the phase margin of the second integrator and the follower
     - ``rz`` in series with ``c2`` and the second virtual ground's capacitance add a pole in the OTA loop, so the first integrator alone overstates the margin. On the schematic at tt and 2.7 V (``signoff sim signoff/ctdsm.toml loop --schematic --corner tt``, with the loads of that time) the second integrator had 75.2 degrees against 84.2 in the first.
     - high
     - ``loop`` measures all three uses and prints the least margin.
     - Row ``ota_pm`` on ``loop.pm_deg``, the least of the three uses, at every corner and supply. The probe is held against a hand return ratio by ``tests/test_loop_probe.py``.
   * - S4, the slew limit leaves out the rz step
     - A limit of 2 I/C2 alone misses the output step of 2 I rz when the second DAC current reverses.
     - medium
     - The second limit covers the step and the ramp.
     - The loop file's second slew limit covers both (``tests/test_loop_model.py``). The row is pending ``hyaline:build:row_slew``.
   * - S5, CI time of the extracted modulator
     - Scaled by device count from a 38-transistor run, one ``fft`` run of a 160-transistor modulator takes about 13 minutes before parasitics, which breaks the budget on two cores, and on eight once parasitics double it.
     - high
     - ``fft`` is timed on the whole schematic with estimated parasitics before ``ctdsm`` is laid out.
     - Pending ``hyaline:build:ci_time``.
