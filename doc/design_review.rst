Design review
=============

The plan was reviewed twice before design work, by reading the specification, the plan and the locked limits and working failing cases through them. Each finding below was fixed in the plan or in the design. The last column names the run or test that covers it. A run marked pending is listed in ``signoff/pending`` until it passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 0.9 V input at tt. Joining the aux hold cap to TOP returns the dummy's mirrored charge, so TOP keeps the main switch's whole injection (about -3.5 mV).
     - serious
     - Node B leaves the aux hold node before it is joined alone to TOP. The aux hold cap never touches TOP and is at least 10 times the dummy gate network's series capacitance.
     - ``make sampler-offset`` (offset with and without the dummy's drive), the pedestal bench, and a planted front-end fault (pending)
   * - S2
     - ss, -40 C, 1.62 V. Regular-threshold transmission gates are about 1 Mohm near 0.9 V, so the comparator input cannot follow a DAC step and the aux T/H holds 0.14 V of error.
     - serious
     - Every switch passing 0.2 to 1.6 V is built from lvt devices or is bootstrapped.
     - the conduction row of ``signoff/mahsar.toml`` at ss_cold, and the crossings (pending)
   * - S3
     - 1.6 V input. The Dessouky-Kaiser pull-down cascode has about VIN + Vth across drain and source, 2.05 to 2.25 V.
     - serious
     - The cascode is a thick-oxide device, and every 1.8 V front-end device is held within 1.98 V on each terminal pair.
     - the device-stress row at every corner
   * - S4
     - ff_hot, cap low. The pedestal budget was priced at 2.7 pF, where the worst corner has 2.03 pF (0.5 mV is 1.0 fC, not 1.35 fC).
     - serious
     - The budget is kept in charge at ff_hot. The main switch stays at the smallest width that meets its Ron, and lvt p+ junctions offset n+ ones.
     - the pedestal bench at all three corners on the schematic
   * - S5
     - ss_cold, 3.54 pF. The SFDR estimate used a wrong expression for HD2 and left out the input-dependent turn-off instant.
     - serious
     - Ron swing at most 55 ohm at the 150 ohm minimum width, gate fall time constant at most 0.1 ns at ss_cold.
     - the sfdr bench at every corner
   * - S6
     - tt, eight DC inputs. The model had no constant pedestal term, so its codes sit 2 to 3 codes above the transistors'.
     - serious
     - The pedestal run reports its fitted offset and gain as model parameters, and the comparator's nominal offset comes from a nominal run.
     - the model agreement row (pending)
   * - S7
     - The frame after a 0.2 V input at ff_hot. Returning the DAC to mid while the dummy is on and detached drives its gate-source past 2.1 V.
     - serious
     - JOIN opens and the dummy turns off at f11. The DAC returns to mid only in the next frame's track phase.
     - the device-stress row, whose bench converts 0.2 V and then 1.6 V
   * - M1
     - Undriven capacitance on TOP above about 117 fF at cap low clips the -0.5 dBFS sine, and above 154 fF the end inputs.
     - minor
     - At most 100 fF at cap low. The linearity figure refuses an end code of 0 or 1023.
     - the pedestal bench's DAC reach, and the linearity tests
   * - M2
     - The 49 kohm trip divider leaves 0.3 to 2.5 mV of preamp kick on VTRIP at the next strobe.
     - minor
     - The reference-side gate is sampled onto at least 1 pF during track and isolated in conversion.
     - the comparator offset bench and the convert benches
   * - M3
     - Fitting the pedestal gain against the input picks up the residue sawtooth of an attenuated DAC.
     - minor
     - The gain is fitted against the forced code's ideal DAC shift.
     - the pedestal measurement tests
   * - M4
     - Reading an sfdr sample before the DAC moves counts the comparator gate charge that a conversion never sees (about -58 dBc).
     - minor
     - Each held sample is read after the DAC is forced to that sample's code.
     - the sfdr bench
   * - M5
     - A true 1.8 mV offset sigma reads above 2.0 mV in about one 30-seed set of five.
     - minor
     - The comparator is designed to 1.6 mV.
     - the comparator offset rows
   * - M6
     - CI was estimated at 180 CPU minutes. It is about 250, and the model run at ss_cold nears a 30-minute run limit.
     - minor
     - The longest benches are given 45 minutes.
     - ``convert_low`` in ``signoff/mahsar.toml``
   * - M7
     - Magic's MIM generator stops at 2 um, so a drawn DAC would need hand-drawn 1 um units.
     - minor
     - None needed now. Only the front end is drawn.
     - none

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VDDA rises at -40 C with EN low. The comparator's 1 pF hold cap sits near 0 V until EN rises, pulls VTRIP down by about 80 mV when first connected, and the second frame still reads about 22 LSB high.
     - serious
     - Both comparator inputs and the hold cap stay on VTRIP while EN is low, and stay there after EN rises until the first TRACK has ended. The controller runs a 12-cycle wake frame with no sampling before the first frame, so the kick of the preamp bias turning on decays on the decoupled VTRIP. EN may rise 4 us after the supplies and references settle (see the README).
     - the ``wake_up`` row of ``signoff/mahsar.toml`` at every corner, which starts from 0 V on every node
   * - R2
     - EN falls late in a conversion at 1.98 V with a 0.2 V input. A reset that returns the DAC to mid at once moves TOP while the dummy is on and detached.
     - serious
     - EN clears TRACK, HOLD and JOIN at once, but the DAC code is held and returns to mid only through a synchronous reset at least half a cycle later.
     - the device-stress bench, which drops EN late in a conversion
   * - R3
     - VALID was defined as high when DOUT changes, so a repeated code gives no pulse, and the discarded first frame had no owner.
     - minor
     - VALID pulses once per completed conversion, repeated codes included, and never for the first frame after EN rises.
     - the convert benches (exactly eight VALID pulses for eight frames after the discarded one), the RTL and gate-level testbench in ``tests/logic`` (repeated codes, no pulse before the second frame), and the logic row (pending)

Third review
------------

This review read the plan against the landed first cut and the remaining work (layout and extraction, the model and its parameters, the logic flow and its power, the planted faults, CPU time). The findings were checked against the kit's model files and the sign-off command's help text. Nothing was simulated in the review. The rows from X1 on were found afterwards, X1 by a run of the sequence bench at a crossing and the others by ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Any corner. The netlist header that a command bench gets loads the corner without mismatch, so a DAC run through it draws no unit mismatch and the model would take exactly zero. A check for a missing parameter does not catch a zero. The kit's MIM matching is 0.47% / sqrt(area in um2) after a 0.15 um edge growth, 0.41% for one 1 um unit, so the SNDR budget holds.
     - serious
     - The model bench makes its own fixed-seed draw from the corner's mismatch section, prints the sigma it drew, and fails when it is zero.
     - the model bench (pending)
   * - T2
     - The day the front end is drawn. The sequence bench probes into it through ``mahsar`` (``xadc.xfrontend.xbootmain.cascode``), but the extracted cell is flat (``xbootmain_cascode``) and the sign-off command rewrites probes only for instances placed in the deck itself. The stress and settling measures would lose their columns at every corner.
     - serious
     - The sequence bench's saves are generated with the extracted names and every name is checked against the extracted netlist, so ``make`` stops when one is missing. The stress measure maps the schematic's device terminals to the same names.
     - ``tests/test_stress.py``, ``tests/test_sequence_saves.py``, and the sequence bench at every corner on the extracted front end
   * - T3
     - The model bench costs about 37 CPU minutes per corner, and a fault aimed at one of its rows reruns it at every corner, adding over an hour. ``convert_fast`` and ``sequence`` already took 24 to 27 of the default 30 minutes.
     - serious
     - Every bench that runs the logic on transistors sets 45 minutes, and every planted fault is aimed at a short bench (the front-end fault at ``frontend_sample``, the layout fault at LVS).
     - ``signoff/mahsar.toml`` and ``signoff/frontend.toml``, and the CI time reported for each landing
   * - T4
     - Holding the dummy's drive off moves the sampler offset from -2.26 to -4.02 mV (tt, schematic) while the pedestal spread moves from 0.139 to 0.119 mV, so no row saw the dummy and a slip in its path would pass.
     - serious
     - An own row bounds the sampler offset from below at every corner on the extracted front end, and the front-end fault is aimed at it.
     - ``sampler_offset`` in ``signoff/frontend.toml`` and the planted front-end fault
   * - T5
     - The flow runs before the benches, so it has no activity from the logic bench, loads only the slow and fast Liberty, and one report at 24 MHz counts the low-power logic at four times its clock.
     - minor
     - Make writes its own VCD from an Icarus run of conversions, and an OpenSTA script reports the logic's power with the typical Liberty at 24 MHz and at 6 MHz.
     - the power rows (pending)
   * - X1
     - ss, -40 C, 1.98 V (sequence bench, schematic). JOIN's pfet saw 2.151 V from gate to source after EN fell late in a conversion at 0.2 V, because the DAC's return to mid took the floating TOP to -0.17 V. No corner of the specification combines slow devices and the cold with the highest supply.
     - serious
     - Not mended. Three front-end attempts left it at 2.150 V, a park of TRACK in the controller at 2.145 V, and four-times DAC drivers at 2.148 V while they raised the frame-start overshoot at tt and ss_cold (``doc/stress_attempts.rst``). The crossing stays as an own row, pending.
     - ``device_stress_cold_high_supply`` in ``signoff/mahsar.toml``, and ``make crossings`` (``doc/crossings.rst``)
   * - X2
     - ff, 105 C, 1.62 V (frontend_sample, extracted). The sampler spread is 7.15 mV (pedestal 4.92 mV), because node B's lvt pfets, with their gates at VDDA when off, leak from TOP when the input is within 20 mV of VDDA.
     - serious
     - Not mended. Regular-Vt pfets fail ss_cold and a well on the boost plate overstresses the pfets at ff_hot. Node B's switches need an off state that does not rely on VDDA lying above the input.
     - ``sampler_spread_fast_low_supply`` in ``signoff/frontend.toml`` (pending), and ``doc/crossings.rst``
   * - X3
     - ss, 105 C, 1.62 V (comparator_offset). The offset search did not converge, because the first strobe of a frame follows no latch reset and flips 0.28 mV lower than the other nine.
     - minor
     - The search bisects on the last strobe of the frame alone. The step costs the first decision of a conversion about 0.2 LSB at ss, so the comparator is unchanged.
     - ``comparator_offset_hot_low_supply`` in ``signoff/mahsar.toml``, and ``doc/crossings.rst``
   * - X4
     - ss, -40 C, 1.62 V with resistors and MIM low (pedestal, front end extracted). The pedestal spread is 0.509 mV, because MIM low shrinks the DAC to 2.03 pF while the charge given up on TOP by the dummy, node B and the comparator's join switches stays about the same.
     - minor
     - Not mended. A 1.07 um DAC unit gave 0.456 mV in copies of the run netlists, but it changes the plan's DAC and waits for its review. The four-times DAC drivers tried for X1 moved it to 0.564 mV, and were removed.
     - ``crossings`` in ``signoff/pending``, and ``doc/crossings.rst``
   * - X5
     - A low input after a low code (0.2 V twice, sequence bench). The return to mid at the frame start pulls TOP below ground through the input's 100 ohm while JOIN's pfet gate sits at VDDA (2.151 V at ss, -40 C, 1.98 V), and the bench never converted two low inputs in a row.
     - serious
     - The sequence bench converts 0.2, 0.2, 1.6, 1.6 and 0.2 V, so every pair of range ends follows each other. The dip is not mended. Returning the DAC to mid while TOP floats, with tracking from f0 to r1, would remove it and changes the frame.
     - ``device_stress`` in ``signoff/mahsar.toml`` (pending)

Fourth review
-------------

This review read the built converter, with its front end drawn, against the requirements, and reported the findings below. Those listed here are the ones this revision takes up. The rest (node B's switches and TOP's capacitance, the extraction of the dummy's diffusion, the model's agreement, the controller's bench and power, CI on a system Python) are planned next.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The stress measure read the front end and the bootstraps only and skipped unknown subcircuits, so the comparator's TOP-side pfet and the DAC's bottom-plate drivers, which TOP's dips reach too, were never judged.
     - serious
     - The device list comes from the netlist that was simulated: every 1.8 V device in the front end or with a terminal on TOP, a comparator input or a DAC plate, with its extracted name where the block is drawn. An unknown subcircuit, an unreadable line or a missing waveform fails the measure. The wider list found the comparator's preamp outputs over the rail at each latch reset (2.316 V at tt), not mended.
     - ``tests/test_stress.py``, and every ``device_stress`` row (pending)
   * - V2
     - ss, -40 C, 1.98 V. Returning the DAC while TOP floats still took TOP to -0.105 V with the drawn drivers, and at ff_hot the main bootstrap's plate dip and phase-edge overshoot gave 2.07 to 2.10 V before any frame effect.
     - serious
     - The DAC returns at r0 while TOP floats, with drivers twice as wide (0.106 V on the DAC alone). The slow stages driven by fast edges, the drive_b stack, the gate pass and the ground switches were resized at the driven gates, which took the front end from 2.100 to 2.063 V at ff_hot. The rest is recorded as attempt 7.
     - ``device_stress`` and ``device_stress_cold_high_supply`` (pending), ``doc/stress_attempts.rst``
   * - V3
     - ``comparator_offset`` drove TOP through a VCVS copying the live VTRIP, an ideal amplifier between two blocks that also hid VTRIP's disturbance.
     - serious
     - TOP is driven from a bench source at the nominal trip point plus the level through 100 ohm onto 2.71 pF of MIM held at mid, so the divider's own mismatch now counts in the offset.
     - ``comparator_offset_sigma``, ``comparator_offset_sigma_low_power`` and ``comparator_offset_hot_low_supply``
   * - V4
     - ``frontend_sample`` loaded TOP with four MIM stand-ins and no comparator.
     - serious
     - The real DAC held at mid and the comparator load it, with the comparator's join left open, because a joined preamp gate returns its charge only when a conversion takes TOP back to the trip point.
     - ``sampler_spread`` and ``sampler_offset`` in ``signoff/frontend.toml``
   * - V5
     - ``pedestal`` and ``sfdr`` read TOP while CLK was high and the latch strobed.
     - minor
     - Both read in the CLK-low half. Both windows were recorded once at tt (``doc/design_notes.rst``).
     - ``pedestal_spread``, ``sfdr``
   * - V14
     - (a) Tracking the main switch from f0 to r1 on the one TRACK net would halve the aux T/H's window and the comparator's resets. (b) Slowing the phase chain against the overshoot would not fit DRIVE's 5.5 ns at ss_cold. (d) EN falling late and the clock then stopping leaves TOP with a low code's charge, and the return at the restart takes it to about -0.5 V. Finely split stress decks would push CI past 60 minutes.
     - serious
     - (a) The main switch has its own phase, SAMPLE, and the aux T/H and the resets keep TRACK. (b) The overshoot was taken on at the driven gates, with the chain's delays kept. (d) The front end reports RELEASED once the dummy is off, and the controller parks the DAC at mid on it with EN low, without the clock. The stress cases run on two decks per corner and the restart on a third.
     - ``tests/logic`` (the clock stopped as EN falls), ``device_stress_restart`` (pending), ``switch_conduction``, ``wake_up``
