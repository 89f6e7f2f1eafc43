Design review
=============

The plan of ``dac8`` went through one design review before any design work
began, and was read again twice as the design grew. The table below lists
the findings R1 to R31 with the severity, the case that failed, the change
made to the plan and the test or run that covers the finding. R1 to R13 come
from the first review, whose failing cases are the review's own short
ngspice runs on a 1 LSB cell at the starting sizes. R14 comes from a second
reading of the plan, R15 to R18 from a reviewer who read the plan after the
SRD was redesigned, and R19 to R31 from the third reading, whose failing
cases are trials of the DAC's testbenches on its schematic and on an
RC-extracted stand-in, and a reviewer's reading of the changed plan. The
failing-case figures come from the reviews' own runs, except those of R14,
which come from this project's trial in ``doc/trials/srd_fall.md``, and a few
of them (the CI times of R8 and the model and spectrum figures of R7 and R13)
are the reviews' own estimates and computations. When you change the part
that a finding concerns, the last column tells you what to run again. Where
it says that a test is not built yet, the named part of the work will build
it.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 14 9 29 27 21

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. The switch gate at 1.1 V leaves no headroom for the cascode
     - Serious
     - With the driver's high level at 1.1 V, the body-affected switch
       threshold (0.64 V at tt, 0.78 V at ss_cold) leaves the common source
       at 0.28 V to 0.38 V, and the cascode runs in triode with only 20 mV
       to 40 mV across it. The 1 LSB cell then reaches 96 MΩ at tt and
       21 MΩ to 24 MΩ at ss_hot against 200 MΩ, and a compliance of 1.24 V
       to 1.52 V against 1.05 V, while a 1.5 V gate gave 0.738 V and 1.16 GΩ.
     - The on switch gate is driven to the supply, and the swing is reduced
       on the low side only. The driver is the inverting SRD of *High-Speed
       Design of High-Resolution DACs*, section 4.5.2.2, without its upper
       clamp and with a native diode setting the low level. The headroom
       table was rebuilt from simulated levels that include body effect.
       Wider switches were rejected because of the 0.2 pF output capacitance
       budget.
     - The ``cell_dc`` testbench drives the on gate at the supply and the off
       gate at 0.9 V, and runs the rows ``cell_output_resistance`` and
       ``cell_compliance`` on the extracted ``current_cell`` at all six
       corners. It also prints the switch source and unit drain voltages at
       the minimum output, so the headroom can be read at every corner. The
       cascode procedure (``penvane/sizing/cascode.py``) requires the unit,
       the cascode and the on switch to keep 50 mV beyond their BSIM
       saturation voltage at the minimum output at every corner, and
       ``tests/test_sizing_cascode.py`` checks its levels against the
       ``cell_dc`` testbench.
   * - R2. A unit-size LVT diode cannot bias the native cascode
     - Serious
     - A diode-connected 1.5/6 µm ``nfet_01v8_lvt`` at 2.5 µA sits at 0.73 V
       to 0.76 V, but the native cascode saturates only with its gate near
       0.35 V to 0.5 V, so it stays in triode even with the switch gate at
       the rail (151 MΩ at ss_hot with a 1.3 V gate level). The reference
       unit also runs at a Vds of about 0.73 V against 0.29 V in the cells,
       which makes the 1 LSB current 3.7 % low at ss_hot and 4.4 % low at
       fs_hot.
     - A replica branch built with the same native device sets the cascode
       gate (*High-Speed Design of High-Resolution DACs*, section 4.2.5).
       Each reference unit has its own native cascode at that gate voltage
       and takes its gate from the cascode drain (section 4.2.3), so the
       reference units run at the Vds of the cells.
     - The ``cascode_mirror`` primitive sets the cascode gate from a stack of
       native devices fed with one unit current from a PMOS mirror, and its
       reference units take their gate from their cascode drains. The
       cascode procedure chose the stack (five devices of W/L = 1/0.9 µm)
       and the cascode (1/0.5 µm) from twelve candidates at the six corners.
       The ``mirror_dc`` row ``mirror_accuracy`` runs on the extracted
       ``cascode_mirror`` at all six corners, and ``cell_dc`` prints the
       cascode gate and unit drain voltages.
   * - R3. The 18 × 18 array cannot hold the units or put one at the centre
     - Moderate
     - The 255 source units and 4 reference units need 259 positions, but an
       18 × 18 array has only 256 inside its dummy ring. An even array also
       has no centre cell for the single LSB unit, which the reference units
       were meant to share.
     - The array becomes a 17 × 17 core in a 19 × 19 array. The LSB unit
       takes the centre, the reference units take the cross around it, and
       the 30 spare positions are filled with dummies in point-symmetric
       pairs. The generator refuses an array that is too small for its
       sources.
     - ``tests/test_sequences.py`` counts the positions of every sequence
       in the 17 × 17 core and rejects a 16 × 16 and a 15 × 15 core.
       ``tests/test_centroid_array.py`` counts the devices of each source in
       the ``unit_array`` netlist. The sign-off runs DRC and LVS of
       ``unit_array`` and its ``array_dc`` row ``array_systematic_error`` at
       all six corners on the extracted array.
   * - R4. Codes launched at the falling edge race the closing latch
     - Moderate
     - The latch closes at the falling edge through a clock buffer and a
       local inverter that drive 24 transmission gates, while a new code
       reaches the latch input through two lightly loaded gates. The hold
       margin is the difference of two similar delays and turns negative
       when the clock path is slower, and a source then switches at the
       falling edge, 5 ns early.
     - The testbenches launch every code 2.5 ns after the falling edge and
       hold it until 2.5 ns after the next falling edge. The datasheet gives
       setup and hold against both clock edges.
     - The ``latch_tr`` row ``latch_hold`` measures the hold margin of the
       extracted latch at every corner. The ``step`` and ``sine`` testbenches
       of ``dac8`` launch every code 2.5 ns after a falling clock edge, so it
       is switched at the next rising edge, and ``step`` prints the latency
       from that edge. Until the datasheet is written, the README gives that
       launch time at the DAC's pins and says that ``latch_hold`` is the
       latch's own hold at its clock pin, not the DAC's hold at ``clk``.
   * - R5. ``inl_track_lsb`` compared superposition with itself
     - Moderate
     - The model was fed the source currents measured in the same sample
       under the same loads, so its INL equalled the superposed INL by
       construction. A model with twice the kit's mismatch σ, or with an
       output-resistance term of the wrong sign, would still pass all 30
       samples.
     - The model takes the source currents measured with both outputs at the
       supply, adds its own output-resistance and load terms, and is
       compared with the INL measured under the 500 Ω loads. Its own
       mismatch draw is also compared statistically with the
       transistor-level Monte Carlo.
     - Not built yet. The rows ``model_tracking`` and ``model_tracking_mc``
       and the statistical comparison in ``make mc`` come with the
       behavioural model.
   * - R6. The ring-continuity check merged the tap with the metal
     - Moderate
     - The check merged tap, local interconnect and metal1 before it looked
       for a closed loop. A gap cut in the p+ tap alone, under continuous
       metal or under a metal1 strap of the ground mesh, still gave one
       closed loop and passed.
     - The tap diffusion of every ring must close on its own, and the
       strapping is checked as a separate rule. The planted gap is cut in
       the tap under a mesh strap.
     - ``penvane/checks/ring.py`` clips each layer to the ring's band and
       requires the tap on its own, and then the local interconnect on its
       own, to form one closed loop around the enclosed box.
       ``tests/test_ring_check.py`` cuts a tap-only gap of one 5 nm grid
       step on each side under continuous metal, a gap under a metal1 mesh
       strap and an extra island, and each fails. The planted fault
       ``guard_ring_gap`` cuts the ``unit_array`` ring's tap under the metal1
       join of a tap strip, and ``make check-rings`` reports it.
   * - R7. The trim search truncated, and scaled sinks do not track the unit
     - Moderate
     - The MSB-first search kept a bit while the current stayed below the
       target, so every residual fell between −1/8 LSB and 0 with the same
       sign (a source 0.12 LSB low stayed at code 8 although code 9 was only
       0.005 LSB high). Sinks scaled from the unit by W/L summed to 0.71 LSB
       at ss_cold and 0.83 LSB at ff_cold against 0.875 LSB, the step from
       code 7 to 8 grew to 0.17 LSB to 0.29 LSB, and a 3,000-sample model
       with ss_cold weights reached a worst trimmed INL of 0.56 LSB.
     - The search compares against the target plus half a trim step, so it
       rounds. The fractional sinks are sized by simulation against the array
       unit at every corner. The trim must be monotonic at every corner with
       no step above 3/16 LSB.
     - Not built yet. The unit tests of the calibration (a source just above
       and just below each decision point, in both orders), the trim
       testbench ``trim_dc`` at every corner (rows ``trim_max_step`` and
       ``trim_min_step``) and the rows ``inl_trimmed`` and ``inl_trimmed_mc``
       come with the trim and its calibration.
   * - R8. The CI did not fit in 60 minutes on two cores
     - Serious
     - With a separate operating point for each code (326 points per
       linearity run at about 0.47 s each, plus 7 s of model loading), the
       36 linearity runs alone take 95 CPU minutes. Together with the six
       transients, DRC, LVS, extraction, the cell testbenches and the planted
       faults the total is at least 138 CPU minutes, which is 69 minutes on
       two cores.
     - Every code comes from one ``.dc`` sweep of a code voltage through
       behavioural sources in the testbench, and the superposition and carry
       codes are taken from that sweep. Each Monte Carlo sample uses one
       ngspice process. Because the sweep gained only 1.7 times under
       ``set ngbehavior=hsa``, a command testbench may run in ngspice's own
       mode once a test shows identical nominal figures in both modes. The
       time of every check is measured at the first sign-off of the DAC and
       kept in ``doc/ci_time.md``.
     - The ``linearity`` testbench runs its sweep of 17 codes in ngspice's
       own mode, where it needs 2,282 Newton iterations at tt against 4,079
       under ``ngbehavior=hsa``, and with device bypass.
       ``tests/test_linearity_modes.py`` runs one code of the DAC in both
       modes and requires the output currents to agree within 10 ppm (they
       differ by 3 ppm). ``doc/ci_time.md`` records the time of every check
       of the CI on two cores.
   * - R9. One ``m=N`` instance shares one mismatch draw
     - Moderate
     - The kit scales σ(Vth) by 1/√(l·w·mult) but draws once per instance.
       Over 40 draws a unit written with ``m=32`` showed 1.02 % σ per unit
       against 0.19 % for 32 separate units, so a unary source written that
       way has a σ of 0.35 LSB instead of 0.062 LSB and fails the DNL row at
       about one carry in five.
     - Every unit is its own instance in the netlist, as it is in the
       layout.
     - ``tests/test_mismatch.py::test_source_sigma_32_units`` compares the σ
       of a 32-unit source from a fixed-seed Monte Carlo with σ_unit/√32.
       ``tests/test_mismatch.py::test_m32_shares_one_draw`` shows that the
       same source written with ``m=32`` gives the wrong σ.
       ``tests/test_unit_device.py`` requires that no netlist line carries
       ``m=``. These tests are built with the foundation and the unit device
       with dummies. In the ``dac8`` netlist every unit is its own instance,
       and only the cascodes of a source share one instance with ``m`` equal
       to its weight, because a cascode's draw barely moves the source
       current. ``tests/test_dac_assembly.py`` refuses a multiplier anywhere
       else.
   * - R10. A ``reset`` can redraw the mismatch
     - Moderate, partly confirmed
     - With the seed set by ``set rndseed``, one unit in one ngspice process
       gave 2.714 µA, then 2.678 µA after ``alterparam`` and ``reset``, then
       2.772 µA after a second ``reset``, and a calibration that sets its
       bits that way would trim noise. With ``.option seed``, as the sign-off
       header writes it, the current stayed at 2.584 µA across ``alter``,
       ``alterparam`` and two ``reset`` commands, so the hazard applies only
       to runs that set the seed in another way.
     - Every run sets the seed with ``.option seed``. The codes and trim bits
       are voltage sources changed with ``alter``, and the calibration is
       tested for an unchanged draw.
     - ``tests/test_mismatch.py::test_draw_kept_across_alter_and_reset``,
       built with the foundation, measures one unit in one ngspice process
       with ``.option seed`` before and after ``alter``, ``alterparam`` and
       ``reset`` and requires the same current. The test of an unchanged
       draw across a whole calibration is not built yet and comes with the
       calibration. Note that in ngspice 45 a ``reset`` also puts every source
       changed with ``alter`` back to its deck value, while ``alterparam``
       values stay (``tests/test_mismatch.py::test_reset_undoes_alter``), so
       the calibration must apply its codes again after every ``reset``.
   * - R11. The Pelgrom cross-check left out √2
     - Moderate
     - The kit's 5.456 mV·µm applies to one device, so a simulated pair fits
       √2 × 5.456 mV·µm × gm/Id (47.8 %·µm at gm/Id = 6.2), but the plan
       compared the fit with 33.8 %·µm. A correct simulation would have been
       rejected by 41 %, or the unit area would have been doubled.
     - The pair fit is compared with √2 × 5.456 mV·µm × gm/Id, and the pair
       σ is divided by √2 before it is held to σ_unit.
     - ``tests/test_sizing_unit_area.py`` runs 200 mismatch samples of a
       1.5/6 µm pair and requires its σ(ΔI/I) within ±25 % of
       √2 × 5.456 mV·µm × gm/Id / √(WL), which a missing √2 (41 %) fails.
       The unit-area procedure fits the coefficient over its whole grid and
       compares it with the same expression.
   * - R12. The SRD current was budgeted at the typical corner
     - Moderate
     - In two trial sizings the static current of the SRD at ff_cold was
       1.5 to 1.65 times that at tt. Sized for 10 µA at tt, the 24 drivers
       would take about 396 µA at ff_cold and bring the total to about
       1.19 mA against the 1.2 mA limit.
     - The SRD is sized for a static current of at most 10 µA at ff_cold.
     - The ``srd_dc`` row ``srd_static_current`` runs on the extracted
       ``srd_1`` and ``srd_32`` at every corner, and takes the larger supply
       current of the low and the high state. The ``sine`` testbench of
       ``dac8`` prints ``idd_ma`` (row ``supply_current``), the average
       current from both supplies with the loads, at every corner.
   * - R13. The ideal SFDR depends on the exact codes
     - Moderate
     - The chosen sine has an ideal SFDR of 60.3 dB, but the figure drops to
       53.4 dB with zero phase or with an amplitude 0.4 code higher. On the
       waveform sampled 32 times per clock period it reads 60.7 dB.
     - The testbench computes the ideal SFDR with its own spectrum code from
       the codes it actually applies and prints it beside the measured
       figure.
     - The ``sine`` testbench computes ``sfdr_ideal_db`` with the same
       spectrum code from the 64 codes it applies, and prints it beside
       ``sfdr_db`` at every corner.
       ``tests/test_spectrum.py`` checks the spectrum code against two tones
       of known amplitudes and against a direct DFT sum over the applied
       codes, which gives 60.35 dB.
   * - R14. The planned SRD is too slow at the slow corners
     - Serious
     - M1's large gate kicks the off-going switch gate to about 2.2 V, and
       M1 then pulls it down with only the static current. A full-scale step
       settled in 5.09 ns at ss_cold and 5.72 ns at ss_hot against 5 ns, and
       the driver drew 10.08 µA at ff_cold.
     - A short switch Ms in series with a long limiter Mb (gate at the
       supply) replaces M1, and a ``pfet_01v8_hvt`` accelerator M5, driven
       by the complementary input, pulls hard while the gate is high.
     - ``doc/trials/srd_fall.md`` runs the drawn driver into a 1 LSB and a
       32 LSB switch pair at the six corners. The ``driver_tr`` row
       ``driver_gate_peak`` is met (1.61 V at ff_cold). The row
       ``driver_settling`` carries this finding and the second review's
       case 1, and it stays open: the 32 LSB output settles in 4.1 ns to
       4.9 ns (over 4.5 ns at ss_cold only), while the 1 LSB output settles
       in 4.4 ns but is then kicked by 0.76 mV to 1.0 mV at the next clock
       and data edges, outside its 0.625 mV band at its gain of 255.
   * - R15. The low level loses its margin inside the specified range
     - Moderate
     - With the plan's single native diode the low level stays only 13 mV
       (1 LSB) and 36 mV (32 LSB) below the off switch's 0.1 % turn-off point
       at sf, 85 °C and 1.425 V, a point outside the six corners.
     - Three natives in series with their gates at the supply hold the low
       level. ``doc/trials/srd_level.md`` records every attempt with its
       worst margin.
     - The ``srd_dc`` row ``srd_level_margin`` runs on the extracted drivers
       and switch pairs at −40 °C and 85 °C with 1.425 V and 1.575 V at every
       corner, for the worse of the two weights, and finds the turn-off point
       from its own sweep. ``tests/test_srd_dc.py`` checks that search
       against an ``.op`` of the pair at the point found.
   * - R16. The SRD current peaks at a point outside the six corners
     - Moderate
     - The trial drew 6.91 µA per driver at ff, 85 °C and 1.575 V, more than
       the 5.40 µA at ff_cold.
     - The budget is 7 µA per driver, and ``srd_dc`` also runs at 85 °C with
       the high supply.
     - The ``srd_dc`` row ``srd_static_range`` runs on the same grid as
       ``srd_level_margin``.
   * - R17. The SRD cannot shrink with the small switches
     - Moderate
     - Ms, Mb and M3 sit at the minimum width, and M2 reaches it at 4 LSB and
       M5 at 8 LSB, so a 1 LSB driver switched its gate 33 ps sooner than the
       32 LSB driver at half current at ss_hot.
     - Each weight has a driver of its own (``srd_1`` to ``srd_32``), whose
       M2 and M5 the driver procedure sizes by simulation into the real
       current cell of that weight. Pads of dummy unit switches on the small
       switch gates matched the weights within 2.5 ps with an ideal tail,
       but loaded the 1 LSB common source of the real cell so that it
       settled in 10 ns to 18 ns, so they are not used.
     - ``doc/sizing/drivers.md`` gives the sizes and
       ``doc/trials/driver_skew.md`` the attempts.
       ``tests/test_sizing_drivers.py`` compares one of the procedure's
       delays with a second simulation, and ``tests/test_sizes.py`` checks
       that the drawn drivers have the sizes that the report chose. The
       ``driver_tr`` row ``driver_edge_skew`` runs every weight on the
       extracted switch drivers and current cells and stays open at
       14.7 ps to 24.6 ps (1 LSB at ff_cold), from 14 ps to 62 ps before.
   * - R18. The latch's late complementary output breaks both switches
     - Moderate
     - A latch of a transmission gate and an inverter delivers its
       complementary output one inverter delay after the true one, so both
       switches go off together for that time. With the real 32 LSB cell at
       ss_cold the common source fell from 0.648 V to 0.551 V with no skew,
       0.497 V with 50 ps and 0.429 V with 100 ps, where the cascode ran in
       triode with about 80 mV across it.
     - Both latch outputs come from a transmission gate and an inverter of
       equal sizes, the complement through an input inverter that switches
       while the latch is closed.
     - Not met at two corners. ``tests/test_latch.py`` checks the matched
       paths, and ``latch_tr`` runs the extracted latch into the drivers of
       1 LSB and 32 LSB and prints the worse skew between ``q`` and ``qb`` at
       every corner. The first drawn latch switched its outputs 62 ps apart
       at tt and 200 ps apart at ss_cold, because the rising storage node
       lagged through the p-channel half of its transmission gate.
       Cross-coupled p-channel keepers on the storage nodes and a
       cross-coupled inverter pair between the outputs bring the skew to
       5.1 ps to 24.5 ps, over 20 ps at fs_hot and sf_cold
       (``doc/trials/driver_skew.md``, attempt 4), and
       ``tests/test_latch_tr.py`` checks the schematic at tt. The
       ``driver_tr`` row ``driver_cascode_vds`` is met at 0.157 V or more.

   * - R19. The extracted DAC does not fit the CI's budget
     - Serious
     - On a stand-in of the DAC with each cell replaced by its RC extraction,
       one 256-code ``.dc`` sweep took 321 CPU s at tt and 759 CPU s at
       ss_cold, six to nine times the schematic, because the extracted
       resistors raised the fill-ins of the sparse matrix from 2,600 to
       57,000. The schematic sweep already needs 377 CPU s at ff_cold, where
       ngspice falls back to gmin stepping at most codes, and a sine of
       720 ns took 650 to 710 CPU s a corner on the schematic. The 36
       linearity runs, six sines and six steps on the extracted DAC add up to
       about five CPU hours against the two that the CI has.
     - The linearity bench visits the 17 codes that the figures use instead
       of all 256, and one full sweep is kept outside the CI. The whole DAC
       is extracted with capacitance only, and the resistance that moves
       static linearity is signed off on the RC-extracted ``analog_core`` by
       the locked row ``core_source_error``. The transient benches run with
       the cheapest set-up whose figures match a reference run at a 5 ps
       maximum step.
     - The ``linearity`` testbench sweeps the 17 codes in one ``.dc`` over a
       point index.
       ``tests/test_linearity.py::test_seventeen_codes_match_every_code``
       compares its figures with those of a full
       256-code sweep at tt in one mismatch sample, and ``make full-sweep``
       checks superposition over every code outside the CI.
       ``doc/trials/transient_cost.md`` records the set-ups of ``step`` and
       ``sine`` against their 5 ps references at tt and ss_cold, and their
       times on a capacitance-only stand-in of the extracted DAC.
       ``doc/ci_time.md`` gives the time of every check on two cores. The
       row ``core_source_error`` is not built yet and comes with
       ``analog_core``.
   * - R20. KLU returned a wrong DC sweep without an error
     - Moderate
     - The 256-code sweep of the RC-extracted stand-in with ``.option klu``
       at tt ran 1.4 times faster than without it and reported a DNL of
       530 LSB, while the same sweep without KLU gave 0.008 LSB. On the
       schematic KLU gave the same figures as the default solver.
     - The ``linearity`` bench keeps its separate operating points, which
       would refuse such a sweep, and every bench that uses KLU is compared
       once with the same run without it.
     - The ``linearity`` testbench does not use KLU, and its three separate
       operating points must lie within 0.25 LSB of the superposed outputs
       (``op_check_lsb``) in every run, or the run fails. The ``step`` and
       ``sine`` testbenches solve with KLU on the schematic, and
       ``doc/trials/transient_cost.md`` compares each with the same run
       without KLU at tt and ss_cold (the same figures within four decimals
       of a nanosecond and 2e-5 dB). ``tests/test_step.py`` and
       ``tests/test_sine.py`` repeat that comparison at tt in every CI run.
       KLU was not compared with the default solver on the extracted
       stand-in.
   * - R21. The cascode bias rings with every code change
     - Moderate
     - In a sine on the schematic, ``vcas`` swung by ±1.8 mV as the codes
       changed, against ±0.04 mV with the codes held. Its value at each
       sample explained 99 % of the level error of the settled codes (0.02
       to 0.04 LSB off a straight line, against 0.003 LSB in the DC sweep)
       and set the DAC's own third harmonic at −72 dBc at sf_cold.
     - ``vcas`` and the unit gate line are decoupled with MOS capacitors in
       the bias cell, sized to cut the ripple by about ten.
     - Not fixed yet. The ``sine`` testbench prints ``vcas_ripple_mv`` (row
       ``vcas_ripple``) and ``distortion_dbc`` at every corner on the
       schematic, which has no decoupling. The ripple reads 12.2 mV to
       51.1 mV peak to peak, because the switching edges kick ``vcas`` for
       about a nanosecond, and 3.0 mV to 4.1 mV between the edges, which
       agrees with the failing case. The DAC's own distortion is −71.6 dBc
       to −81.3 dBc. The decoupled bias comes with the bias cell.
   * - R22. The SFDR row cannot see the DAC below the stimulus's own spurs
     - Moderate
     - The applied codes of 7 cycles in 64 samples give an SFDR of 60.35 dB
       on their own, and the schematic DAC measured 60.2 dB to 60.6 dB at the
       six corners, with the largest spur always at bin 11, the stimulus's
       quantisation spur. A DAC whose own distortion rose from −75 dBc to
       −62 dBc would still read about 60 dB.
     - The ``sine`` bench also prints ``distortion_dbc``, the largest spur of
       the record minus the ideal held codes through the output pole, and
       the datasheet gives both figures.
     - The ``sine`` testbench prints ``distortion_dbc`` at every corner, and
       the stretch row ``distortion`` holds it to −80 dBc (met at fs_hot
       only, −71.6 dBc at ss_cold).
       ``tests/test_sine.py::test_third_harmonic_under_the_quantisation_spurs_is_found``
       plants a third harmonic below the quantisation spurs of the applied
       codes and requires ``distortion_dbc`` to find it.
   * - R23. The drivers as drawn do not fit the area
     - Moderate
     - ``switch_driver_32`` is 58.9 × 23.2 µm (1,364 µm²), of which its latch
       and two SRDs cover 571 µm². Twelve of them take 16,370 µm², and with
       the 19 × 19 array at 15,168 µm² these two items alone reach
       31,500 µm² before the cascodes, switches, trim, bias, rings and
       wiring, against 40,000 µm² for the bounding box.
     - The area budget gives the drivers 600 µm² each and the whole DAC
       35,000 µm², and the digital section is signed off as a cell with its
       area printed before the top is assembled.
     - Not built yet. The sign-off's ``digital.area_um2`` and
       ``analog_core.area_um2`` figures come with the two sections, and the
       locked ``area`` row of ``dac8`` with its layout.
   * - R24. The full-scale model of ``driver_tr`` scales the small cell's kicks by 255
     - Moderate
     - ``driver_tr`` scales the 1 LSB cell's output current by 255 to model a
       full-scale step, and so multiplies its clock and data kicks by 255 as
       well: 1.15 mV at the next falling clock edge against a band of
       0.625 mV, so ``driver_settling`` reads 17 ns. In the whole DAC the
       kicks add by each source's real weight.
     - None to the row, which holds every weight to the same share of the
       band. Each binary source has its own driver, but the sizing kept a
       full-width pull-up at every weight, because a narrower one put the
       small weights early. The DAC's ``step`` testbench gives the figure
       that the specification judges.
     - The ``step`` testbench prints ``settle_ns`` on the DAC's differential
       output at every corner (row ``settling``), and the excursions after
       settling at the next falling clock edge, rising clock edge and data
       edge. On the schematic ``settle_ns`` is 3.39 ns to 3.50 ns, and the
       kicks at the rising clock edge and the data edge stay below
       0.025 mV against a band of 1.25 mV. The row ``driver_settling``
       stays open at 14.1 ns to 17.0 ns for 1 LSB to 16 LSB after three
       attempts (``doc/trials/driver_skew.md``). The kicks come through the
       on gate, which the latch's output edges move by ±5 mV, and a gate
       load of 8 µm on the 1 LSB gates left them as they were.
   * - R25. The CI does not close once the sine is added
     - Serious
     - The last two CI runs took 43.4 and 35.8 minutes on two cores, 27.4 of
       them in ``dac8``. Cutting the linearity bench to 17 codes saves about
       16 minutes, but a sine of 650 to 710 CPU s at six corners adds 32 to
       36 minutes and the step 2 to 5, which brings the CI to 49 to 60
       minutes on the schematic alone, before the rest of the DAC's
       sign-off.
     - The plan gives every part a CPU budget, with 900 CPU s for the six
       sines, and the chosen transient set-up is measured on an extracted
       stand-in as well as the schematic before the benches enter the CI.
     - ``doc/trials/transient_cost.md`` records the set-ups tried and the
       chosen one, at tt and ss_cold on the schematic and on the stand-in.
       ``doc/ci_time.md`` gives the time of every check of the CI on two
       cores against the budget.
   * - R26. Scaling the small drivers by length makes the 1 LSB source late
     - Serious
     - Keeping M2 and M5 at the minimum width and growing their length with
       the weight gives M2 = 0.42/0.67 µm and M5 = 0.42/3.36 µm at 1 LSB,
       whose gate loads each latch output with 1.76 µm² against 0.76 µm². On
       the schematic with ideal tails, the 1 LSB pair crossed 45 ps (rise)
       and 58 ps (fall) after the 32 LSB pair at tt, later than with the
       full-size driver (25 ps and 38 ps). With the 1 LSB load the latch's
       ``q`` rose 56 ps after ``qb`` fell at tt, against −8 ps with the
       32 LSB load.
     - Each weight's driver is sized by simulation for the same delay into
       its whole load: the latch output, its own input, its switch gate, its
       gate line and the real current cell. ``latch_tr`` runs the latch into
       the drivers of the smallest and the largest weight.
     - ``penvane/sizing/drivers.py`` sizes every weight with the latch, both
       drivers and the real current cell of that weight, first on the
       schematic and last on the cells extracted by ``signoff extract``.
       With the real cell every weight came out early with narrow drivers,
       because they load the latch output less, and a full-width M2 made
       0.03 µm to 0.07 µm longer than at 32 LSB centres them.
       ``driver_edge_skew`` runs over every weight (open, worst 24.6 ps),
       ``latch_tr`` runs the latch into the drivers of 1 LSB and 32 LSB, and
       ``section_gate_skew`` comes with the drawn digital section.
   * - R27. The section skew row could not see the gate lines or the real loads
     - Moderate
     - The gate lines were planned in the top cell, but
       ``section_gate_skew`` runs on ``digital`` alone with ideal tails. A
       20 µm metal2 line adds 2 fF to 3 fF, about three times the 1 LSB
       switch gate, and the full-size 1 LSB driver was early with the real
       extracted cell but late with an ideal tail.
     - The gate lines are drawn inside ``digital`` up to its edge and meet
       ``analog_core`` by abutment, and ``digital_tr`` drives the real
       cascodes and switches of the RC-extracted cascode and switch row with
       its bias, each drain bus fed with its source's current and loaded
       with its bus capacitance.
     - Not built yet. ``section_gate_skew`` on ``digital_tr`` comes with the
       digital section.
   * - R28. The model's tracking row cannot catch a wrong load term
     - Moderate
     - At the 200 MΩ limit of the 1 LSB cell the whole load effect on the
       INL is at most N²/4 · R_L/R_out ≈ 0.04 LSB, so a model with that term
       doubled or of the wrong sign is off by at most 0.08 LSB and passes the
       0.25 LSB row.
     - The bench compares, for every source, the model's predicted shift
       from supply-held to loaded outputs with the measured one, held to
       30 % of the measured full-scale shift at tt by the locked row
       ``model_load_term``.
     - Not built yet. ``model_load_term`` and a test with the term doubled
       and with its sign inverted come with the behavioural model.
   * - R29. Nothing gates the bias decoupling
     - Moderate
     - Without any decoupling the schematic DAC gave 60.2 dB to 60.6 dB of
       SFDR and −72 dBc of its own distortion, which passes the ``sfdr`` row
       (48 dB) and its stretch (55 dB), so a layout that left the capacitor
       out would land green.
     - The locked row ``vcas_ripple`` holds the peak-to-peak ripple of
       ``vcas`` during the sine to 0.36 mV at every corner, and
       ``distortion_dbc`` is printed as the stretch row ``distortion`` at
       −80 dBc. ``vcas`` is routed inside ``analog_core``, whose RC
       extraction holds the line.
     - The ``sine`` testbench prints ``vcas_ripple_mv`` and
       ``distortion_dbc`` at every corner. The row ``vcas_ripple`` stays
       pending on the schematic, which has no decoupling yet, with its
       figure in ``signoff/pending``.
   * - R30. The array's extracted ground mesh stops the DAC's simulation
     - Serious
     - Magic's RC extraction of ``unit_array`` holds 140,769 resistors on
       1,705 nodes, almost all in the ground mesh. A stand-in of the DAC with
       every drawn cell RC-extracted had not found its operating point at tt
       after 24 minutes with Sparse, nor after 19 minutes with KLU. With the
       mesh shorted the same stand-in ran a 256-code sweep in 4 to 6
       minutes, and shorting the mesh moved the source currents by at most
       0.0046 LSB.
     - ``analog_core`` is signed off with its RC extraction by DC benches
       only (``core_dc``). The whole DAC is extracted with capacitance only.
       ``digital_tr`` drives the RC-extracted cascode and switch row and
       bias rather than the whole core.
     - Not built yet. ``core_source_error`` on ``core_dc`` comes with
       ``analog_core``. The stand-in of ``doc/trials/transient_cost.md`` is
       built from capacitance-only extractions for the same reason.
   * - R31. Capacitance alone hides the clock tree
     - Serious
     - On a stand-in with RC in the logic, the extracted clock buffer drove
       the twelve extracted latches with a 2.0 ns rise at tt and 3.4 ns at
       ss_cold, against 0.55 ns on the schematic. At ss_cold the differential
       output then settled in 4.16 ns against 2.92 ns with capacitance only,
       and ``outp`` alone in 5.56 ns.
     - The digital section is signed off with its RC extraction.
       ``digital_tr`` prints the clock's rise at every latch and each
       latch's output skew, and the locked row ``section_latch_skew`` holds
       the worst latch to 20 ps. At each review the DAC's step also runs on
       a stand-in with RC everywhere but the mesh, outside the CI.
     - Not built yet. ``section_gate_skew`` and ``section_latch_skew`` on
       ``digital_tr`` come with the digital section. The ``step`` testbench
       prints ``settle_outp_ns``, the settling of ``outp`` alone, beside the
       differential figure. On the capacitance-only stand-in of
       ``doc/trials/transient_cost.md`` the latency already rose from
       1.48 ns to 3.81 ns at ss_cold, ``outp`` alone settled in 4.82 ns and
       the DAC's own distortion rose from −71.6 dBc to −57.8 dBc, because
       ``clock_buffer`` drives the extracted latches.

Second review of the plan
-------------------------

A second review read the plan again. Its cases were found by reading the plan
alone, and nothing was simulated for it.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 16 40 26 18

   * - Case
     - Failing case
     - Suggested fix
     - Outcome
   * - 1. The swing-reduced driver's pull-down is too weak for 5 ns settling
     - At the slow corner, on a step from code 0 to 255, M2 raises the gate
       of the on-going switch quickly, but while both gates are at VDD each
       pair only splits its current. The rest of the current moves only
       after M1 has pulled the other gate down by about 0.25 V, and M1 pulls
       down with the same current that the driver draws statically, about
       3.4 µA when the static current is held to 10 µA. The gate of a 32 LSB
       switch is at least 17 fF, so this takes about 1.2 ns. With the channel
       transit time of M1 and 3.3 ns of output settling added, the step needs
       about 6 ns against 5 ns.
     - Pull the gate down through a short NMOS to a shared, decoupled
       low-level rail, and check the fall time into a 32 LSB switch at every
       corner before layout.
     - The case holds, with a different cause. A trial of the planned driver
       (``doc/trials/srd_fall.md``, six corners) shows M1's gate coupling
       the off-going switch gate up to about 2.2 V, from where M1 pulls it
       down with a few microamps. The full-scale output settles in 4.78 ns
       and 5.09 ns at ss_cold and in 4.74 ns and 5.72 ns at ss_hot (rising
       and falling, estimated from one switch scaled to full scale), before
       any latch delay. The suggested fix failed in the same trial, because
       its pull-down has only VDD minus the low level as gate drive and never
       turns on at the ss corners. The drawn SRD replaces M1 (R14), and the
       ``driver_tr`` row ``driver_settling`` now holds the case on the
       extracted switch drivers and current cells. It is not met yet (see
       R14), and the ``settling`` row of ``dac8`` stays pending.
