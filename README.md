mahsar
======

mahsar is a 10-bit single-ended SAR ADC for SKY130. It converts 0.2 to 1.6 V (1.367 mV LSB) at 2 MS/s from a 24 MHz clock, or at 0.5 MS/s from a 6 MHz clock in low-power mode, on one 1.62 to 1.98 V supply from -40 to 105 C. A processor's power manager uses it to read rail droop and thermal-diode voltages.

The input is sampled on the top plate (TOP) of a split-capacitor DAC by a bootstrapped nfet_01v8 switch. A half-width dummy switch with source and drain on TOP takes back the main switch's channel charge. Its gate is bootstrapped from an auxiliary transmission-gate track-and-hold, and the dummy bootstrap's bottom plate is then detached and joined alone to TOP. The conversion walks TOP back to a 0.9 V trip point with a preamp, a StrongARM latch and a synthesised SAR controller.

```
            +-------------- frontend --------------+
 VIN --100R-+--> main switch (bootstrapped) ---+----+--> TOP
            |                                  |    |
            +--> aux TG T/H --> dummy bootstrap-+    +--> cdac (1024 half-units, 9 split bits)
            |    (hold cap)      node B: DRIVE, JOIN |        ^ DACP/DACN[8:0]
            +--------------------------------------+        |
                                                   TOP --> comparator <-- VTRIP <-- tripref
                                                             | DECISION         (VREFH/VREFL divider)
 CLK, EN, LP ----------------------------------> sar_logic <-+--- RELEASED (front end)
                                                     +--> TRACK, SAMPLE, HOLD, JOIN, STROBE, LP_SYNC
                                                     +--> DOUT[9:0], VALID
```

Results
-------

The converter's figures come from one ``signoff run signoff/mahsar.toml`` in the ``.ci/run`` of commit fe5ab0c in a clean clone (4095 s on 8 cores). The front end is simulated from its extracted layout there, and every other block from its schematic, with the controller as synthesised kit cells on transistors. Signoff marks these rows as met or missed on the schematic, because the other blocks are not drawn. A row not met is listed in ``signoff/pending`` with its cause.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| INL, fast mode, 8 DC inputs (LSB) | at most 3 | 0.46 | 0.31 | 0.45 | convert_fast |
| INL, low-power mode, 8 DC inputs (LSB) | at most 3 at tt | 0.46 | | | convert_low |
| gain error, fast mode (%) | reported | 2.59 | 1.98 | 3.36 | convert_fast |
| offset at 0.2 V, fast mode (LSB) | reported | -14.3 | -10.6 | -19.0 | convert_fast |
| SNDR of the model, 0.970 MHz, -0.5 dBFS (dB) | at least 57 | 60.36 | 59.66 | 59.94 | model |
| model against transistors, 8 DC inputs (LSB) | at most 1 | 1 | 1 | 1 | model |
| supply and reference power, fast and low power (uW) | at most 400 and 120 at tt | 181.4, 54.56 | | | power |
| comparator offset sigma, fast and low power, 30 seeds (mV) | at most 2 | 1.76, 1.74 | | | comparator_offset |
| comparator flip point at ss, 1.62 V, 105 C, nominal (mV) | within 0.68 | | 0.29 (105 C) | | comparator_offset |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic |
| routed controller setup and hold slack, 5% derate (ns) | at least 0 | 3.69, 0.213 | | | flow |
| detailed-router violations | 0 | 0 | | | flow |
| device stress, conversions at 0.2, 0.2, 1.6 and 0.2 V (V) | at most 1.98 | 2.316, not met | 1.980 | 2.677, not met | sequence |
| the same at ss, -40 C, 1.98 V (V) | at most 1.98 | | 2.488, not met | | sequence |
| device stress, conversions at 1.6, 1.6 and 0.2 V, EN falling late (V) | at most 1.98 | 2.316, not met | 1.980 | 2.677, not met | sequence_high |
| the same at ss, -40 C, 1.98 V (V) | at most 1.98 | | 2.488, not met | | sequence_high |
| device stress, clock stopped after EN falls, then restarted (V) | at most 1.98 | 2.316, not met | 1.980 | 2.677, not met | restart |
| pass-switch residue at the end of its window (mV) | at most 0.68 at ss_cold | | 0.378 | | sequence |
| comparator reference error in the first kept frame after power-up (mV) | at most 0.68 | 0.22 | 0.44 | 0.14 | wake_up |

Setup and hold slack are the worst of the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners, and the logic bench converted 1301 frames. The power split at tt is 72.17 uW of VDDA, 11.99 uW of references and 97.2 uW of logic in fast mode, and 20.43, 9.83 and 24.3 uW in low-power mode. The controller's share is OpenSTA's figure. In the power bench the same cells draw 30.2 and 7.5 uW on the kit's cell netlists, which carry no cell or wiring parasitics.

The comparator's offset is now taken against the nominal trip point, so the trip divider's own mismatch counts in it.

The device-stress rows are the project's own. They judge every 1.8 V device in the front end or with a terminal on TOP, a comparator input or a DAC plate, read from the netlist that was simulated. VDDA is 1.98 V at ff_hot and at the cold high-supply crossing, so a node between the rails has no margin. The DAC now returns to mid while TOP floats and parks there without the clock once EN has fallen, and TOP stays above ground in every run, at 0.016 V at its lowest (ss, -40 C, 1.98 V) against -0.17 V before. The figures are set by the comparator's preamp outputs, which a saturated preamp leaves at VDDA and the latch's reset then kicks above it (2.316 V at tt). The front end's own worst is 1.866 V at tt, 1.852 V at ss_cold, 2.063 V at ff_hot and 2.067 V at ss, -40 C, 1.98 V, from phase edges and node B's ground release. Eight attempts are recorded in ``doc/stress_attempts.rst``. The rows at ss_cold meet the limit with no margin.

CI took 4058 s and 3407 s on 8 cores in two clean-clone runs on one host (commits 8732889 and 03d66f1), against a budget of 60 minutes (see "CI time" below).

### Front end, schematic and extracted

The extracted figures come from the same CI run (``signoff run signoff/frontend.toml`` for the sampler rows, ``signoff/mahsar.toml`` for pedestal and SFDR). The schematic figures come from ``signoff sim signoff/frontend.toml frontend_sample --schematic`` and ``signoff sim signoff/mahsar.toml pedestal sfdr --schematic`` on the same circuits. The sampler bench loads the front end with the DAC held at mid and the comparator, whose join switches it holds open (see ``doc/design_notes.rst``).

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | Bench |
|---|---|---|---|---|---|
| sampler spread (mV) | at most 0.5 | 0.119 / 0.094 | 0.102 / 0.086 | 0.208 / 0.241 | frontend_sample |
| sampler offset (mV) | at least -4 | -1.24 / -1.68 | -0.82 / -1.01 | -1.93 / -2.75 | frontend_sample |
| sampler spread at 1.62 V (mV) | at most 0.5 at ff_hot | | | 20.5 / 23.2, not met | frontend_sample |
| pedestal spread, TRACK, SAMPLE and HOLD switched together (mV) | at most 0.5 | 0.370 / 0.326 | 0.340 / 0.295 | 0.280 / 0.193 (see below) | pedestal |
| front-end SFDR at 0.969 MHz (dB) | at least 66 | 72.02 / 71.88 | 70.64 / 69.32 | 74.66 / 75.92 | sfdr |
| TOP parasitic capacitance (fF) | reported | 40.5 / 74.5 | 40.7 / 74.8 | 38.9 / 73.0 | frontend_sample |

The pedestal bench drives TRACK, SAMPLE and HOLD through identical buffers, where in the converter the controller drops SAMPLE and raises HOLD after TRACK through its own gates. At ff_hot the aux T/H opens only one short slow stage after TRACK, so there the spread rises with the controller's delay from TRACK to SAMPLE, and 0.193 mV is the bench's figure, not the converter's. The stretch row of 0.2 mV (``pedestal_spread_stretch``) is missed at tt and ss_cold, and the bench's figure at ff_hot does not show it met there. Solved with KLU (clean-clone CI run of commit 8732889, extracted) the same deck gives 0.3255, 0.2949 and 0.226 mV at tt, ss_cold and ff_hot: at ff_hot a change of solver alone moved the inputs' residues by up to 27 uV, so the figure there carries about 0.03 mV of numerical spread.

TOP's parasitic capacitance is now weighed with the DAC's 10 fF of top-plate wiring estimate and the comparator's open join switches on TOP, so it reads about 11 fF more than the front end's own share (63.7 fF extracted at tt in the previous bench). The schematic carries no wiring, so its phase logic runs faster than drawn (see ``doc/design_notes.rst``).

The sampler offset with the dummy working and with its drive held off (``make sampler-offset``, frontend_sample at tt, extracted) is -1.68 mV with the dummy and -4.11 mV with its drive held off, with spreads of 0.094 and 0.070 mV (``doc/sampler_offset.txt``). The dummy takes back about half of the main switch's channel charge. It does not reduce the spread, because that charge is nearly independent of the signal once the switch is bootstrapped. Over 30 fixed seeds at tt (``make sampler-mismatch``, ``doc/sampler_mismatch.txt``) the offset is -2.03 mV with a sigma of 0.031 mV and the worst spread 0.129 mV, so the comparator's 1.76 mV sets the converter's offset spread.

### Crossings

``make crossings`` runs each block's shortest bench once, outside CI, at ss and ff with 1.62 V and 105 C, at ss with 1.98 V and -40 C, and at ss and ff with the passives at the opposite corner. Its record is ``doc/crossings.rst``, with the front end extracted. The record was made before the DAC's return moved to r0 and the main switch got its own phase, and it has not been rerun since. The whole converter converted at every crossing there (INL at most 0.61 LSB over eight DC inputs). The misses were:

- At ff, 1.62 V and 105 C the sampler spread was 7.15 mV and the pedestal spread 4.92 mV. Node B's lvt pfets leak from TOP when the input comes within 20 mV of VDDA. It is kept as the row ``sampler_spread_fast_low_supply`` and is pending, since the mend is a redesign of node B's switches.
- At ss, 1.62 V and -40 C with resistors and MIM low the pedestal spread is 0.509 mV, because the DAC shrinks to 2.03 pF while the charge given up on TOP stays about the same. A 1.07 um DAC unit would bring it to 0.456 mV, but that changes the plan's DAC, so the crossing is listed in ``signoff/pending``.
- At ss, 1.62 V and 105 C the comparator's old offset search found no single flip point, because the first strobe of a frame flips 0.28 mV lower than the rest. The search now takes the last strobe, and the crossing is the row ``comparator_offset_hot_low_supply`` (0.29 mV).

Model
-----

``model/mahsar_model.sv`` is a real-number SystemVerilog model around the real controller (``rtl/sar_logic.sv``). The held value is the input plus a pedestal polynomial (constant, linear, second and third order) plus kT/C noise. Each decision compares the residue with the trip point plus the comparator's offset and a seeded Gaussian whose sigma is the comparator's noise, and each update moves the residue by its half-bit's share of the DAC, times the DAC's reach and one plus that half-bit's mismatch. Its parameters are read from a file at time 0, and a missing or unknown one stops the run.

The ``model`` bench (``meas/model.py``) measures every parameter at its own corner before it runs the model: an 11-input pedestal run and a 32-sample harmonic run of the front end (extracted), the comparator's offset search and its input-referred noise from ``.noise`` (an estimate, since ngspice has no periodic noise analysis), the DAC's reach, and a fixed-seed draw of the DAC's units from the corner's mismatch models, because the header a command bench gets has mismatch off. It then converts convert_fast's eight DC inputs on transistors and in the model (``code_diff_lsb``), and a 4096-sample coherent sine at 0.970 MHz and -0.5 dBFS in the model (``sndr_db``).

Controller
----------

The controller is synthesised by Yosys for the transistor benches (``scripts/synth_logic.tcl``) and routed by the stock OpenROAD flow on sky130hd (``scripts/flow.sh``, ``flow/``), with the slow and fast corners and a hold margin. The ``flow`` bench times the routed netlist at ss_n40C_1v60 and ff_100C_1v95, each corner loaded alone with its parasitics and a 5% derate. The ``logic`` bench runs the controller inside the model with ideal parameters in Icarus: every code and VALID over a sweep and seeded random inputs, repeated codes, the discarded first frame, EN falling late in a conversion and rising again, and LP changing between frames, then a reset test that counts unknown outputs. ``tests/logic`` is the unit bench of the RTL and of the synthesised gate netlist around an ideal DAC and comparator. It also checks SAMPLE, the DAC's return at r0, and that the DAC holds its code after EN falls until RELEASED rises and then parks at mid with the clock stopped.

The logic's power comes from OpenSTA with the typical Liberty on the routed netlist, with the activity of a VCD that make writes from an Icarus run of conversions of that netlist, at 24 MHz and at 6 MHz. The transistor decks keep the synthesised netlist, because the routed one (245 cells against 171) made a convert_fast run at tt 63% longer (schematic blocks, front end extracted, on a working copy of the controller; see ``doc/design_notes.rst``).

Layout
------

![Front end layout](doc/frontend_layout.png)

The front end is drawn by Magic scripts (``layout/``) with the kit's device generators, in a 76 x 54.2 um cell. The two bootstraps are one drawn cell, placed mirrored on either side of the switches. The main switch and the dummy share one strip of six 2.1/0.15 um fingers, with the dummy's two fingers each beside a main finger on TOP, so both have the same gate length, orientation and contacts. TOP runs short on metal2, shielded from the clock and phase nets, and guard rings surround the switches and the thick-oxide devices. The auxiliary hold cap (20 x 20 um) and the local phase logic sit below the switches. TRACK, SAMPLE, HOLD and JOIN enter at the right edge, where RELEASED leaves, and SAMPLE reaches the main bootstrap over the top of the cell behind a VDDA shield. ``signoff run signoff/frontend.toml`` checks DRC in the kit's KLayout deck and in Magic's full rules, LVS with Netgen, and the sampler rows on the extraction (parasitics c). The plot is drawn by ``scripts/plot_layout.py`` (``make layout-plot``).

Building and checking
---------------------

```
make          # controller netlist (Yosys to sky130_fd_sc_hd, then SPICE), the routed controller and its
              # power reports (stock OpenROAD flow, OpenSTA), the generated netlists and the front-end layout
make check    # the test command: pytest, then signoff run on each configuration in signoff/, then signoff/pending
```

Other targets record results outside CI:

| Target | Result |
|---|---|
| ``make layout`` | the front end drawn by Magic in ``build/layout/frontend.gds`` |
| ``make layout-plot`` | ``doc/frontend_layout.png`` |
| ``make flow`` | the controller routed in ``build/flow``, and ``build/flow/power_fast.rpt`` and ``power_low.rpt`` |
| ``make convert`` | one conversion of each mode at typical, codes printed |
| ``make sampler-offset`` | ``doc/sampler_offset.txt``, the sampler offset with and without the dummy |
| ``make sampler-mismatch`` | ``doc/sampler_mismatch.txt``, the sampler offset and spread over 30 fixed seeds at tt |
| ``make model-fault`` | ``doc/model_fault.txt``, the model's figures at tt with and without the planted DAC fault |
| ``make datasheet-plots`` | the datasheet's PNGs from a sign-off run (``DATASHEET_RUN``), with matplotlib |
| ``make crossings`` | ``doc/crossings.rst``, each block's shortest bench at the crossings |

The tools needed are ngspice, Yosys (with read_slang built in), Icarus Verilog, Magic, Netgen and KLayout with the SKY130 kit, the OpenROAD flow scripts with OpenROAD and OpenSTA (``FLOW_HOME`` points at the flow), Python 3 with numpy and pytest (the klayout module for the layout plot, matplotlib for the datasheet plots), and ``signoff``, the project's sign-off command. ``signoff`` is required. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CI time
-------

``.ci/run`` of commit 8732889 in a clean clone took 4058 s (68 minutes) on 8 cores, over the budget of 60 minutes, and passed. A second clean-clone run on the same host, of commit 03d66f1, which changes only documents, took 3407 s (57 minutes) with the same figures: its convert and model runs took 22 to 26 minutes and its sequence_high runs 6, so the host's own speed moved the time by a sixth. On the same host two clean-clone runs of commit fc3e1ba had taken about 88 minutes each and failed on time-outs alone (the model bench at every corner, once convert_fast at ss_cold), while CI runs on earlier hosts took 4095 s for commit fe5ab0c and 2927 s for commit a0351fd. ngspice now solves with KLU, the decks that carry the logic on transistors set bypass, and the model bench runs its converter beside its block runs, so no run took more than 31 minutes (see ``doc/design_notes.rst``). In the run of 8732889 the two configurations kept 8 to 12 simulations on the 8 cores from 2 to 53 minutes in, so the time is set by the work itself: SFDR took 21 to 27 minutes a corner, the convert and model runs 28 to 31, power 28, each sequence and sequence_high run 9 to 11 and each restart run 5. The last stress runs start 53 minutes in, because the sign-off command starts the runs of the locked rows first, and the planted faults take the last 5 minutes.

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0.2 to 1.6 V | input |
| VREFH, VREFL | in | 1.6 V, 0.2 V | references, decoupled at the pins (the benches drive them through 10 ohm with 100 pF) |
| CLK | in | VDDD | 24 MHz (fast) or 6 MHz (low power), 50% duty |
| EN | in | VDDD | low holds the controller in reset, opens both switches and turns the comparator bias off |
| LP | in | VDDD | high selects low-power mode (bias resistor four times longer, so the comparator's bias current falls to a little over a quarter), taken at the start of a frame |
| DOUT[9:0] | out | VDDD | last result, straight binary, 0 at 0.2 V, 0 in reset |
| VALID | out | VDDD | high for one CLK cycle after each completed conversion |
| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V | analog and logic supplies, separate pins at the same voltage |

Operation
---------

A conversion takes 12 clock cycles in both modes. Cycle k runs from rising edge r(k) to r(k+1), and f(k) is its falling edge.

| Event | Time | Action |
|---|---|---|
| return | r0 | DAC back to mid while TOP floats, half a cycle after the dummy turned off |
| track | r0 to r1 | both comparator inputs on VTRIP, aux switch on |
| main on | f0 to r1 | main switch on (SAMPLE) |
| sample | r1 | main and aux switches open |
| join | f1 | node B leaves the aux hold node and joins TOP, the comparator's TOP side joins TOP |
| decide | r2 to r11 | one strobe per cycle while CLK is high |
| update | f2 to f10 | each decision moves one half of the next DAC bit |
| result | f11 | last bit taken, DOUT and VALID update, JOIN opens and the dummy turns off |

VALID pulses once for every completed conversion, also when the code repeats. DOUT holds the last result until the next one.

EN must rise at least 4 us after VDDA, VDDD and the references are within range, so that VTRIP has settled. After EN rises the controller takes two clock edges to synchronise it, then runs a 12-cycle wake frame with no sampling, in which the comparator's bias comes on while both its inputs sit on VTRIP. The first frame after the wake frame is discarded (the bootstrap capacitors charge, and no VALID is given), so the first VALID comes 38 cycles after EN rises.

EN falling clears TRACK, SAMPLE, HOLD and JOIN at once and abandons the conversion. The DAC code is held until the front end raises RELEASED, one slow stage after the dummy's gate is down, and then parks at mid without the clock. DOUT clears to 0 and no VALID is given. The clock may stop at any time after EN falls.

Status
------

Every part of the specification is built: the whole converter on transistors with its front end drawn and judged extracted, the real-number model and its bench, the controller's flow, its bench and reset test, the power rows, the four planted faults and the datasheet (``doc/datasheet.rst``). ``signoff/pending`` lists what is not met: the five device-stress rows (set by the comparator's preamp outputs, and at 1.98 V by the front end's phase edges too), the sampler spread at ff with 1.62 V and 105 C, and the crossing of ss, 1.62 V, -40 C with the passives low. CI took 4058 s (68 minutes) and 3407 s (57 minutes) on 8 cores in two clean-clone runs on one host (commits 8732889 and 03d66f1), against its budget of 60 minutes.
