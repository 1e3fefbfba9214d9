Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix that went in, or the reason none has yet. Figures come from schematic runs at the corner named unless an entry says extracted, which is the case for most entries after the front end was drawn. Front-end figures come from the frontend_sample and pedestal benches and comparator figures from the comparator_offset bench, as the block was built, unless another bench is named. The block revisions they describe are not kept.

Front end
---------

- **JOIN undid the dummy's correction.** The dummy gate drew its turn-on charge from the aux hold cap, which then drooped by 13% of the input at 1.6 V and 58% at 0.2 V. The gate rose while node B was already on DRIVE. Node B is now held at ground while the dummy gate rises and goes to DRIVE only afterwards.
- **Delay inverters overshot the rails by 0.5 V.** The next stage's Miller capacitance kicked each output (stress reached 2.3 V). The delay stages are now L = 0.5 um inverters, each loaded by 35 fF of MIM.
- **Bootstrap bottom plates went to -0.45 V.** At turn-off the gate-pass PMOS drained the boost cap's top plate into the pull-down, and at turn-on the floating bottom plate was dragged down by the gate charge before the input switch conducted. The recharge device was widened, and the bottom-plate ground is released two slow stages after turn-on. Node B is grounded again as soon as the dummy turns off.
- **Pedestal spread of 3.2 mV at ff_hot.** A 1/0.15 pfet_01v8 pull-up on the pass gate leaked about 80 nA into the floating dummy network. It is now an hvt 0.42/0.15 device.
- **Pass gate kicked to VDDA + 0.23 V at turn-on.** The pull-up's channel charge did it. A smaller hvt pull-up and 9 fF of MIM to the bottom plate hold it.
- **Spread rose from 0.1 to 0.3 mV with a wider aux TG.** The aux TG kicked VIN while the main switch was still closing. The aux switch now opens one slow stage after TRACK falls. A fast pass-gate pull-up also fought the pull-down at high inputs only, so it stays weak.
- **Ron of 160 ohm at ss_cold.** The boost cap went from 458 to 600 fF and the main fingers from 2.0 to 2.1 um.
- **Stack nodes 0.2 V below ground.** NAND and NOR inner nodes were pulled below ground when a gate above them fell first. The first-falling input now sits at the bottom of each stack.
- **Node B at -0.15 V when its ground switch released.** A 4/0.5 um switch injected about 11 fC. It is now 1/0.5 um.

- **Spread of 7.15 mV at ff, 1.62 V, 105 C (frontend_sample at ff_hot with VDDA at 1.62 V, extracted; 3.87 mV on the schematic).** The two top inputs lose charge through the lvt pfets of node B's switches. Their gates sit at VDDA when off, which is only 20 mV above a 1.6 V input. At ff and 105 C a 1/0.35 um pfet_01v8_lvt still carries 89 nA with 0.1 V across it and 416 nA with 1.6 V. In the 1.6 V frame, XMJOIN_P first takes about 0.45 uA from TOP for the 8 ns that node B is held at ground after the sampling edge. DRIVE then charges node B (about 52 fF drawn) from the 815 fF aux hold node, which drops 95 mV, and after JOIN XMDRIVE_P lets node B and TOP leak into that lower node, so TOP falls another 6.3 mV in the hold. When a probe of the extracted netlist makes both pfets leak-free, err_160 goes from -11.47 to -3.12 mV and lines up with the lower inputs. The 1.46 V input loses about 1 mV the same way. At ff_hot the gates sit 0.38 V above a 1.6 V input and the spread is 0.204 mV. At ss, 1.62 V and 105 C the pfets do not leak (0.241 mV, extracted).
- **Regular-Vt pfets there cost the slow corner.** pfet_01v8 1/0.15 for both gives 0.262 mV at ff, 1.62 V, 105 C, but 0.421 mV at ss_cold (both schematic), with the 1.04 V input out of line. Near 1 V at ss, -40 C and 1.62 V only the lvt pfet conducts (64 uS, against 7 uS for pfet_01v8 and 0.05 uS for the lvt nfet). The drawn DRIVE window is 5.5 ns, and a probe of the extracted netlist leaves node B 100 to 150 mV short of aux at 1.0 and 1.1 V.
- **A well on the boost plate passes both corners but overstresses the pfets.** With both pfets' n-well on the dummy bootstrap's plate, and JOIN reaching TOP through an nfet on the dummy gate, the spread is 0.417 mV at ff, 1.62 V, 105 C and 0.244 mV at ss_cold (schematic). At ff_hot (1.98 V) those pfets then see 2.07 V from gate to well while off, which is over the 1.98 V limit. Neither change is kept. The node-B switches need an off state that does not rely on VDDA being above the input, such as nfets with boosted gates like the main switch, and that is a redesign of node B's switching. The crossing is kept as the row ``sampler_spread_fast_low_supply`` of ``signoff/frontend.toml`` and stays pending until node B's switches are redesigned.

- **The main switch closed before the DAC was back at mid.** With one TRACK phase the main switch was on while the DAC returned, and the input's 100 ohm could not supply the DAC's charge, so a low input after a low code took TOP below ground. The main switch now has a phase of its own (SAMPLE, f0 to r1) and the DAC returns at r0 while TOP floats. The aux T/H and the comparator's resets keep TRACK, because neither touches TOP and both need the whole cycle at ss_cold. The front end also reports on RELEASED (a buffered copy of dummy_d1) that the dummy is off, which lets the controller park the DAC after EN falls without the clock.
- **Phase edges over VDDA at 1.98 V.** The slow stages driven by a fast phase edge had 0.84/0.5 um pfets, whose channel charge lifted the output about 60 mV over VDDA as they turned off, and HOLD in the middle of the drive_b stack was lifted to 2.047 V when its channel rose at f1. Those pfets are now 0.42/0.25 um (same ratio) and HOLD sits at the bottom of the stack. The bootstrap's gate pass went from 3 to 1.5 um and its bottom-plate ground switch from 2/0.5 to 2/0.25 um, and node B's ground switch from 1/0.5 to 0.42/0.5 um, which took the main plate's dip at turn-on from -0.097 to about -0.05 V. The front end's worst pair at ff_hot went from 2.100 to 2.063 V (whole converter, schematic), still over the limit (``doc/stress_attempts.rst``, attempt 7).

Front-end layout
----------------

The front end is drawn by three Magic scripts (``layout/bootstrap.tcl``, ``layout/phase.tcl`` and ``layout/frontend.tcl``) with shared procs in ``layout/common.tcl``. Figures here come from ``frontend_sample`` in ``signoff/frontend.toml``, extracted unless marked schematic.

- **Drawn wiring slowed the phase logic.** Each slow node carried 5 to 9 fF of wiring beside its 35 fF MIM, so the eight stages before DRIVE took 18.9 ns instead of 15.5 ns at ss_cold and DRIVE shrank from 5.9 to 3.0 ns. Node B stopped 81 mV short of the aux hold node and the spread was 0.541 mV. Every delay MIM is now narrowed so that MIM and extracted wiring make 35 fF again (the widths are in the netlists), which gives DRIVE 5.6 ns and a spread of 0.206 mV at ss_cold.
- **Node B is heavier drawn than in the schematic.** The dummy bootstrap's plate puts about 12 fF on node B, which drooped the 400 fF aux hold cap twice as far when DRIVE closed, and the offset at ff_hot fell to -3.99 mV. The aux hold cap is now 815 fF (20 x 20 um), and the offset there is -2.89 mV. In exchange the aux T/H ends its track window 0.83 mV from a mid-range input at ss_cold (0.01 mV before), which moves the held sample by a few microvolts only, because the aux value sets just the dummy's overdrive.
- **TRACK kicked the main boost plate.** The first TRACK route passed 0.5 um from the main bootstrap and coupled 2.4 fF into its plates, which moved the offset at tt from -2.85 to -3.33 mV. A VDDA shield on metal4 now runs between the route and both bootstraps.
- **MIM rules near stacked capacitors.** Metal3 within 1.34 um of a MIM (capm.11), vias too near the capacitor layer (capm.8) and 0.3 um between wide metal4 plates (met4.5b) were flagged in Magic's full rules. Neighbouring delay capacitors on VSS share one bottom plate, vias keep 1.34 um from every capacitor, and the two rows of the phase cell's capacitors sit 0.1 um further apart.
- **Second runs placed every device twice.** Magic loaded the .mag left by the previous run and the script drew over it. Each script now deletes its own .mag before it starts.
- **The extraction counts the dummy's diffusion twice.** Magic gives a device whose source and drain share a net the whole of that net's diffusion as its source, on top of the shares it gives the other fingers. TOP carries about 3.6 fF more junction in simulation than is drawn. It moves the sampler's offset and spread by under 0.01 mV, because TOP stays at the input in the frontend_sample bench, but it adds about 0.05 mV to the pedestal spread at ss with MIM low, where the DAC takes TOP from the input to the trip point. We leave it, on the pessimistic side.
- **Schematic timing now runs faster than drawn.** The schematic carries no wiring, so its slow stages sit on 26 to 30 fF, and at ss_cold DRIVE starts 13.0 ns after the sampling edge instead of 16.3 ns. Every row is judged on the extracted front end.

Comparator
----------

- **77 fF on TOP.** The input pair's Miller capacitance dominated. Cross-coupled MIM caps of about Cgd now cancel it, which leaves 43 fF in fast mode and 37 fF in low-power mode. About 35 fF is the pair's own gate, which the offset budget needs.
- **Hysteresis of 1.5 mV.** The StrongARM outputs drove the SR latch's NAND gates directly, and their load depended on the state held. Two inverters per side now give both sides the same load, and the flip point moves by under 0.1 mV between rising and falling staircases.
- **Offset sigma of 2.07 mV in fast mode.** The minimum-size latch added about 11 mV at its input, 1.2 mV at TOP through a preamp gain of 9. The latch devices were enlarged and the loads raised to 48 kohm for a gain of 11.9.
- **Offset search failed to converge on 2 of 30 seeds.** The flip point drifts by tens of microvolts across a frame while VTRIP recovers after the hold cap reconnects. A missed window now moves and doubles its step, and the search stops at a 45 uV bracket.
- **Reference side 1.5 to 1.7 mV off in the first kept frame after power-up.** The wake-up bench starts every node at 0 V. The hold cap followed VTRIP while EN was low, but the preamp's tail fell by 0.36 V when the bias came on, and its channel charge pulled about 28 fC out of the isolated hold cap. VTRIP then recovers with a time constant of about 0.3 us and refills the hold cap only during TRACK, so each frame kept about 0.3 of the previous error (wake_up at tt, ss_cold and ff_hot: 1.55, 1.69 and 1.16 mV before any fix). Three changes were tried. A latch that keeps both gates on VTRIP until the first TRACK ends cut this to 1.19, 1.69 and 1.16 mV, because only two cycles pass before the first TRACK. Leaving the TOP-side gate floating in that time halved the charge taken from VTRIP, but the floating gate fell to 0.58 V and took 3 mV out of VTRIP when it was reset, so it was dropped. The fix that stands is the latch with a 12-cycle wake frame in the controller before the first frame, which gives 0.22, 0.42 and 0.14 mV at tt, ss_cold and ff_hot. The sequence bench at ss_cold had shown the same transient as a 1.19 mV reference reset residue in the first kept frame. With the fix that residue is 0.18 mV, and the worst switch there is DRIVE at 0.279 mV.
- **Tail current 24 uA instead of 30 uA.** The tail runs at a lower drain voltage than the bias diode. The bias resistor was shortened to 140 kohm, and the tail is taken as 27 uA.

- **Offset search failed to converge at ss, 1.62 V, 105 C.** The StrongARM's reset edge lifts both preamp outputs by about 0.2 V, and the kick reaches both preamp gates through the pair's Cgd and the cross-coupled caps. The reference-side gate sits on its 1.15 pF hold cap and returns with the outputs, but the TOP-side gate is kicked by 35 mV and recovers through the join switches while the 48 kohm loads are still settling. With TOP held at VTRIP, the TOP-side gate is still 46 uV low at the next strobe and the preamp output is 2.7 mV off (comparator_offset probe at the crossing, fast mode, schematic). The first strobe of a frame follows no reset, so it flips about 0.28 mV below the other nine (0.34 mV at ss_cold, 0.03 mV at tt). The staircase search met the lower flip point at strobe 2 and the higher one later in the frame, and used up its ten runs. The hold is not the cause, because the reference-side gate moved by 5 uV when its reset opened and by 8 uV over the rest of the frame. The search now holds TOP at one level per run and bisects on the decision at the last strobe, in ten runs to a 25 uV bracket. It gives 0.29 mV (gain 9.4) in fast mode and 0.04 mV in low-power mode at the crossing, and 1.30 and 1.27 mV of sigma over 30 seeds at tt. The old gain figure differenced strobe 11 against strobe 2 and read 10.4 at ss_cold, where the new one reads 11.5. The step costs only the first decision of a conversion 0.2 to 0.25 LSB at ss, so the comparator was left as it is. A 1.7 um MIM from STB to each preamp output cut the step from 2.7 to 0.5 mV at the preamp output, but it moved the fast-mode flip point by -0.2 to -0.7 mV across tt, ss_cold and the crossing, and it was not kept.

- **Preamp outputs over the rail at the latch reset.** Read from the simulated netlist, the stress measure now covers the preamp's input pair, and its drains reach 2.316 V at tt and 2.677 V at ff_hot (sequence benches, schematic). A saturated preamp output sits at VDDA through its 48 kohm load, and at the latch reset the StrongARM input device on it rides up with its floating tail and puts about 30 fC on it. Diodes between the outputs with the DEC reset pfets removed gave 1.862 V at tt but 2.017 V at ff_hot on a comparator rig, and were not kept. It is not mended (``doc/stress_attempts.rst``, attempt 8).

SAR controller
--------------

- **``join`` is a SystemVerilog keyword.** The RTL port is ``join_top``, and the SPICE writer maps it back to the JOIN pin.
- **Undriven outputs in Yosys's check.** The kit cells were read as blackboxes without pin directions. The Liberty file is now read with ``read_liberty -lib`` before mapping.
- **Falling-edge flops left unmapped.** The kit has no falling-edge flop without a reset, and a plain legalisation put them on rising-edge flops behind one inverter with a fan-out of 32. A first legalisation pass turns them into ``dfrtn_1`` with RESET_B tied high.
- **Vector ports split into escaped names.** ``splitnets -ports`` broke the gate netlist's ports. Plain ``splitnets`` is used, and the SPICE writer expands the bits itself.
- **Unused tie-cell pin.** The writer refused a ``conb_1`` with its LO pin unused. An unused tie pin now gets a node of its own.

- **Stock clock tree drew half of the routed controller's power.** The first routed controller drew 138 uW at 24 MHz in OpenSTA's report (typical Liberty, routed parasitics, VCD of 40 conversions), because the stock tree builder used clkbuf_16 for all nine buffers and a dummy load for about 50 sinks. The tree is now limited to clkbuf_2 and clkbuf_4 without dummy loads (``flow/config.mk``), which brought the report to about 105 uW.
- **Port buffers were delay cells.** The stock port buffering put clkdlybuf4s15_1 on all 37 ports, so every DAC and switch control left through a delay cell. The flow now buffers ports with buf_2.
- **Logic power above its budget line.** The routed controller draws 99.4 uW in fast mode and 24.8 uW in low-power mode in OpenSTA's report at typical, against 60 and 15 uW in the plan's budget. The 46 flops take about 50 uW, most of it the internal power of their clock pins, so only clock gating in the RTL would cut it. The same cells drew 29.4 uW on transistors in convert_fast at tt, and a routed netlist typed out as SPICE drew 53.1 uW against 105 uW in OpenSTA, so the report is pessimistic by about two. The power rows hold with that figure, so the RTL was left alone.
- **Routed netlist in the transistor decks.** The flow's own synthesis maps every falling-edge flop to dfxtp_1 behind an inverter and adds port buffers and a clock tree, so the routed netlist has 245 cells and 2,326 transistors against 171 and 1,979 in ``build/logic/sar_logic.spice``. A convert_fast run at tt with the routed netlist took 41.4 CPU minutes against 25.4, with codes within one LSB (run on a working copy of the controller). The transistor decks keep the synthesised netlist, because every bench with the logic on transistors would grow alike.

Whole converter
---------------

- **Device stress of 2.05 V before the first frame (sequence bench, tt).** With EN low TOP floats. The operating point put it at an arbitrary level, and the DAC's return to mid then drove it to -0.25 V while the main switch's gate sat at ground. The stress window now opens at the first TRACK rise. A real power-up starts TOP at 0 V and the DAC at mid, and the first TRACK takes TOP to the input within a cycle.
- **Input switch judged against a step it cannot see.** The settling measure first took every pass switch's residue at the end of its window, including a full-scale input step that lands on the main switch just before sampling. The main switch then lagged by 1.54 mV (sequence bench, tt). That is the 100 ohm source and the DAC together, and a half-LSB row cannot hold a step of 1.4 V in one cycle. The row now judges the input switch only for frames whose input lies within 16 LSB of the trip point. The far-step lag is printed as ``settle_input_switch_far_mv``.
- **Device stress of 2.078 V at ff_hot (sequence bench).** VDDA is 1.98 V there, so a device between the rails has no margin left. The main bootstrap's bottom plate dips 0.1 V below ground at turn-on while its ground switch's gate is at VDDA, because the first gate charge flows through that 2/0.5 um switch. The DRIVE and JOIN pfets and several gate devices see edges 40 to 80 mV past the rails. tt and ss_cold give 1.905 and 1.878 V. Three attempts on the bootstrap and node B brought ff_hot to 2.079 V at best, and none was kept (``doc/stress_attempts.rst``). The row stays on the pending list.
- **Device stress of 2.150 V at ss, -40 C, 1.98 V (sequence bench, schematic).** EN falls late in a conversion at 0.2 V. TOP then floats, and the DAC's return to mid takes it to -0.17 V while JOIN's pfet gate sits at VDDA. No front-end change moved it. The crossing is kept as the row ``device_stress_cold_high_supply`` and stays pending, because the mend lies in how the controller leaves a conversion.
- **TOP below ground at the DAC's return to mid (sequence bench, ss, -40 C, 1.98 V and ff_hot).** A park in the controller held the DAC while TOP floated after EN fell and returned it to mid only with the main switch on. TOP still fell to -0.165 V at ss, -40 C, 1.98 V and to -0.152 V at ff_hot with the input at 0.2 V, so the device stress stayed at 2.145 V and rose to 2.132 V at ff_hot. The return moves every switching half-bit with the buffers' 0.3 ns edges, and the halves that hold their reference cannot hold their plates against that edge, so TOP swings about 1.6 times its final step for a nanosecond or two. The DAC alone with a floating TOP gives -0.214 V with buffer edges and +0.058 V with a 4 ns ramp on every DACN input. The park was not kept. The same dip comes at every frame start with a low input after a low code, which the sequence bench did not convert, so its inputs are now 0.2, 0.2, 1.6, 1.6 and 0.2 V (tt 1.916 V, from 1.879 V). Bottom-plate drivers four times wider kept the floating return after EN fell above 0.16 V, but with the switch on the DAC's charge must come through the 100 ohm source, and the faster plates made the frame starts worse (2.036 V at tt and 2.067 V at ss_cold in CI, where TOP rose to 2.067 V on a high input after a high code), so they were removed. With the drawn drivers the new sequence inputs give 1.916 V at tt, 1.851 V at ss_cold, 2.133 V at ff_hot and 2.151 V at ss, -40 C, 1.98 V (CI run of commit a0351fd). The dip would go if the DAC returned to mid while TOP floats, before TRACK, which changes the frame and is not built (``doc/stress_attempts.rst``).
- **Pedestal measurement refused its own ff_hot record.** The DAC-reach check allowed no reach above 1.0001, but in the pedestal bench at ff_hot a step away from the comparator's pair reached 1.001 and a step into it 0.973, because the pair's gate charge on TOP rises as it turns on. The bound is now 1.01, which still refuses a doubled or reversed step.
- **Pedestal spread of 0.509 mV at ss, 1.62 V, -40 C with resistors and MIM low.** The bow comes from charge on TOP that does not scale with the input, and MIM low shrinks the DAC from 3.54 to 2.03 pF, so the same charge weighs 1.74 times as much as at ss_cold. With only the DAC's unit MIM widened to the high corner's value (3.46 fF) the crossing gives 0.306 mV, against 0.290 mV at ss_cold (pedestal bench, front end extracted). The front end's own error just before the comparator joins spreads by 0.05 mV, and the rest of the bow is made while the DAC takes TOP from the input to the trip point. We counted the charge that each group of devices on TOP gives up over that move. After a linear fit, the dummy switch accounts for 0.25 mV of the bow, the node-B network behind the front end's join switches for 0.19 mV and the comparator's join switches for 0.07 mV (0.16, 0.11 and 0.03 mV at ss_cold). Zeroing every diffusion junction on TOP brings the crossing to 0.359 mV, and setting the dummy's source to its drawn share alone brings it to 0.455 mV. The doubled dummy diffusion that the extraction reports (see the front-end layout notes) therefore costs about 0.05 mV here, although it moves the sampler's own figures by under 0.01 mV, because TOP stays at the input in the frontend_sample bench. Copying TOP onto node B during DRIVE made the bow larger (0.653 mV), so node B's lag of 28 to 88 mV is not the cause. In copies of the run netlists, a DAC unit of 1.07 um in place of 1.0 um gives 0.456 mV at the crossing and 0.261 mV at ss_cold (from 0.290 mV).

  The same unit gives 0.274 mV at tt (from 0.306 mV) and 0.184 mV at ff_hot (from 0.212 mV). It adds 11 to 14% to the DAC's capacitance across the corners (12% at nominal MIM), and about the same share to the reference charge per conversion and to the input's settling time constant. The array grows by 14%. The 2.71 pF load of the frontend_sample bench would then have to become 3.05 pF. The plan fixes the unit at 1.0 um, so the change waits for a review of the plan, and the crossing is listed in ``signoff/pending``.

- **Frame start and stopped clock (sequence and restart benches, schematic).** With the DAC's return at r0 while TOP floats, TOP stayed above ground in every run (0.14 V at its lowest at tt, 0.016 V at ss, -40 C, 1.98 V, in the CI run of commit fe5ab0c). The bottom-plate drivers are twice as wide, because on a floating TOP the drawn ones let TOP fall to -0.105 V at ss, -40 C, 1.98 V (0.106 V now, DAC alone). After EN fell with the clock then stopped, the controller held its low code, TOP leaked to the input, and the return at the restart took it to -0.525 V. The DAC now parks at mid once RELEASED rises, and nothing moves at the restart.
- **The offset bench copied VTRIP through an ideal amplifier.** ``comparator_offset`` drove TOP from a VCVS that followed the live VTRIP. TOP is now driven from a bench source at the nominal trip point plus the level, through the input's 100 ohm onto 2.71 pF of MIM held at mid, half on each reference, so the offset includes VTRIP's own error against the DAC's target. The real DAC held at mid gave the same nominal offsets at tt (-0.163 mV fast, -0.238 mV low power, schematic) but made each mismatch sample 84 s long against about 48 s, and its 30 samples ran ahead of the long benches in CI, so the bench keeps the DAC's capacitance without its units and drivers. Over 30 seeds the sigma rose from 1.30 and 1.27 mV to 1.76 and 1.74 mV in fast and low-power mode (CI run of commit fe5ab0c), because the trip divider's own mismatch is no longer copied into TOP. An earlier clean-clone run with the real DAC as the load gave 1.54 and 1.58 mV, where the DAC's units take draws of their own and the comparator's devices get others, so the two sets differ by about the spread that 30 seeds allow. The limit is 2 mV and the plan's budget 1.6 mV, so the divider's share, about 1 mV, is worth a wider resistor in a later revision.
- **The sampler bench had stand-in loads.** ``frontend_sample`` now carries the real DAC held at mid and the comparator. With the comparator joined at f1, as in a conversion, the spread was 5.32 mV at tt, because the preamp's gate charge taken from TOP depends on the input and only returns when the DAC takes TOP back to the trip point. The bench therefore leaves the comparator's join open (0.137 mV). At ff, 1.62 V, 105 C the open pfet of that join then leaks a 1.6 V TOP into the floating preamp gate for the whole frame (20.5 mV, against 4.33 mV without the comparator), which a conversion does not do, because the gate joins TOP at f1 and keeps that charge.
- **Held values were read while the latch strobed.** ``pedestal`` and ``sfdr`` averaged TOP from 23.2 to 23.45 clock periods, with CLK high. They now read in the CLK-low half before the next rising edge. At tt on the schematic (same run, both windows) the pedestal spread is 0.3606 mV in the old window and 0.3619 mV in the new one, and the SFDR 71.67 and 71.69 dB.

- **The pedestal bench gauged the DAC's reach with JOIN open.** Its rig opened HOLD and JOIN at f10, and the reach toggle came after that, so TOP did not carry the comparator's input while it was gauged (0.990 at tt). The rig now runs both to f11 as the controller does, and the toggle comes at r10 with the comparator joined, which gives 0.955, 0.967 and 0.937 at tt, ss_cold and ff_hot (CI run of commit fe5ab0c, extracted front end). The converter's gain error did not move (2.59% at tt), because the conversions always had the comparator joined.

CI and records
--------------

- **Bench order does not set CI's time.** The benches were listed longest first, but in the CI run of commit 3a0a1c1 signoff started the runs in the order of the rows they serve, the locked rows first, so the four sequence runs of the own rows began 26 minutes in. The whole run still took 3120 s, and 2927 s for commit a0351fd, against 3600 s. The comment in ``signoff/mahsar.toml`` now says so.
- **``make model-fault`` stopped at the faulty run.** The planted DAC fault makes the model bench miss sndr_model (50.73 dB), so ``signoff sim`` exits non-zero, and the target took that as a failed run and wrote no record. The target now ignores the exit status and fails only when a figure is missing from either run's log. Its record step was run by hand once on the two finished runs.

- **CI over its budget after the stress split.** The stress cases run on two decks per corner and a restart deck, eleven runs of 5 to 13 CPU minutes (111 CPU minutes), against four sequence runs of about 25. A first clean-clone run with the decks at a 0.2 ns step limit and the configurations one after the other was stopped after 55 minutes, with most of the stress runs unfinished. The decks now take the convert benches' step limit (tclk/20), which moved no stress or settling figure by more than 2 uV at tt (2.316 V and 0.1864 against 0.1849 mV), the offset bench carries MIM in place of the DAC's units, and the two configurations run side by side. The CI run of commit fe5ab0c still took 4095 s. Its path is the model bench at ss_cold (41 minutes), which starts only after the locked rows ahead of it (pedestal, SFDR and the 30 comparator samples, about 12 minutes), and on that host the convert runs took 25 to 29 minutes against 20 to 25 before. Not mended here. Two clean-clone runs of ``.ci/run`` of commit fc3e1ba on a slower host took about 88 minutes each and failed on time-outs alone: the model bench at all three corners both times, and convert_fast at ss_cold in the second. That host ran the convert decks in 36 to 41 minutes, and beyond 45 at ss_cold. The model bench starts its own convert_fast deck 13 to 15 minutes into its 45, so it needs a host that converts in under 30.
- **Time-outs on a slower host.** On a host where a convert run took 37 minutes, CI needed about 710 CPU minutes on 8 cores, and the model bench, which ran its block runs (about 14 minutes at tt) and then its own convert_fast deck one after the other, ran past its 45 minutes at every corner. Four changes, measured one bench at a time at tt on that host with the front end extracted (the comparator bench on its schematic): ngspice now solves with KLU in place of Sparse 1.3 (``spice.options``), which solves the same equations; the convert_fast deck cut to 42 cycles took 380 s against 645 s, SFDR 788 s against 1110 s (71.88 dB both), and the pedestal spread moved from 0.3256 to 0.3255 mV. KLU breaks .noise, so the model's noise deck selects Sparse again. The decks that carry the logic set bypass (``benches/logic_options.inc``): the whole convert_fast run at tt took 1042 s against 1371 s with the same codes and INL (0.4643 LSB), 30.214 against 30.203 uW of logic, and the sequence bench at ss_cold gave the same stress figures (1.980 and 2.488 V) with the switch residue at 0.372 mV against 0.378 mV in the clean-clone run of commit fc3e1ba. The model bench starts its converter run first, in a folder of its own, beside its block runs: 23.5 minutes at tt with KLU and without bypass, with sndr_model at 60.35 dB and model_agreement at 1 LSB. The comparator bench's step limit follows the clock (2.1 ns in low-power mode), which gave one sample's flip points unchanged in 77% of the time. The clean-clone CI run of commit 8732889 on that host passed in 4058 s, and a second one, of commit 03d66f1 (documents only), in 3407 s with the same figures, so the host's own speed moves the time by a sixth and the first was over the 60 minutes: the 8 cores carried 8 to 12 simulations from 2 to 53 minutes in. Its figures match the run of fc3e1ba but for the comparator's fast-mode sigma (1.761081 against 1.761192 mV) and the pedestal spread at ff_hot (0.226 against 0.1925 mV), where KLU alone moved the inputs' residues by up to 27 uV; at tt they moved by 0.1 uV. Two more cuts were tried on SFDR at tt and not kept: bypass took 705 s against 788 s but moved SFDR from 71.88 to 72.08 dB, and a step limit of tclk/20 in place of tclk/40 ran longer than either.

Model
-----

- **The front end's gain.** The pedestal fit of the model bench (tt, front end extracted) gives a linear term of +0.0154 once the DAC's reach of 0.990 is taken out, so the held value follows the input's swing 1.5% high. With the reach it makes the converter's gain error of +2.6% at tt. The model carries it as the linear pedestal term, so its DC codes follow the transistors'.
- **The DAC's reach from one toggled half.** The pedestal rig gauges the reach by toggling the P half of bit 8 alone. The model needs the reach of the whole array, so the bench scales the toggle by that half's share of the netlist's unit count. The two are equal for the binary array and differ when a unit count is off, which is the planted DAC fault's case.
- **Mismatch draw under sign-off.** The fixed-seed draw of the DAC's units depends on ngspice's compatibility mode. The sign-off command's init selects ``ngbehavior=hsa``, and a plain ngspice run of the same deck draws other values with the same seed. Both repeat exactly.
- **Thin agreement at ff_hot.** The model meets model_agreement at 1 LSB at every corner, but at ff_hot it reads one code low at five of the eight inputs, which points to a gain about 0.2% below the transistors' (0.85 LSB at 1.36 V). At tt and ss_cold the differences fall on inputs within 0.3 LSB of a code edge. The cause is not found. The pedestal rig drives TRACK, HOLD and JOIN through buf_4 cells from ideal pulses while the converter drives them from the controller's own cells, so the main switch's turn-off and the linear term may differ. The model's DC comparison also keeps its noise and unit mismatch, which the transient transistor run does not have.

Power
-----

- **One power run for both modes.** Two runs, each with its own reset, wake frame and discarded frame, cost 32 CPU minutes. The power bench makes one run of 125.5 cycle times in which LP and the clock rate change together at a frame start after four fast frames. The first low-power frame draws 20.47 uW from VDDA against 20.51 uW over all four (tt, extracted front end), so no discarded frame is needed after the change.
- **Reference power follows the code.** The references draw 14.54, 12.33, 11.70 and 11.69 uW over the four fast frames as the input rises, and the same fall shows in low-power mode, so the bench spreads its four inputs over the range.

