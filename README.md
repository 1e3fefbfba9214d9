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

The converter's figures come from one ``signoff run signoff/mahsar.toml`` in the ``.ci/run`` of commit a0351fd in a clean clone (2927 s on 8 cores). The front end is simulated from its extracted layout there, and every other block from its schematic, with the controller as synthesised kit cells on transistors. Signoff marks these rows as met or missed on the schematic, because the other blocks are not drawn. A row not met is listed in ``signoff/pending`` with its cause.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| INL, fast mode, 8 DC inputs (LSB) | at most 3 | 0.46 | 0.42 | 0.42 | convert_fast |
| INL, low-power mode, 8 DC inputs (LSB) | at most 3 at tt | 0.46 | | | convert_low |
| gain error, fast mode (%) | reported | 2.59 | 2.02 | 3.37 | convert_fast |
| offset at 0.2 V, fast mode (LSB) | reported | -14.3 | -11.0 | -19.1 | convert_fast |
| SNDR of the model, 0.970 MHz, -0.5 dBFS (dB) | at least 57 | 60.51 | 59.60 | 60.26 | model |
| model against transistors, 8 DC inputs (LSB) | at most 1 | 1 | 1 | 1 | model |
| supply and reference power, fast and low power (uW) | at most 400 and 120 at tt | 184.3, 55.03 | | | power |
| comparator offset sigma, fast and low power, 30 seeds (mV) | at most 2 | 1.30, 1.27 | | | comparator_offset |
| comparator flip point at ss, 1.62 V, 105 C, nominal (mV) | within 0.68 | | 0.29 (105 C) | | comparator_offset |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic |
| routed controller setup and hold slack, 5% derate (ns) | at least 0 | 4.48, 0.217 | | | flow |
| detailed-router violations | 0 | 0 | | | flow |
| front-end device stress (V) | at most 1.98 | 1.916 | 1.851 | 2.133, not met | sequence |
| front-end device stress at ss, -40 C, 1.98 V (V) | at most 1.98 | | 2.151, not met | | sequence |
| pass-switch residue at the end of its window (mV) | at most 0.68 at ss_cold | | 0.3878 | | sequence |
| comparator reference error in the first kept frame after power-up (mV) | at most 0.68 | 0.22 | 0.42 | 0.14 | wake_up |

Setup and hold slack are the worst of the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners, and the logic bench converted 1301 frames. The power split at tt is 72.29 uW of VDDA, 12.57 uW of references and 99.4 uW of logic in fast mode, and 20.46, 9.77 and 24.8 uW in low-power mode. The controller's share is OpenSTA's figure, about three times what the same cells draw on transistors (29.4 and 7.3 uW in the power bench), because the report counts the routed clock tree and the Liberty's internal power.

The device-stress rows are the project's own. VDDA is 1.98 V at ff_hot and at the cold high-supply crossing, so a node between the rails has no margin. At each frame start the DAC returns to mid with the main switch on, and the input's 100 ohm cannot supply its charge in time, so with a low input after a low code TOP falls below ground while JOIN's pfet gate sits at VDDA. Five attempts are recorded in ``doc/stress_attempts.rst``, and the mend left is to return the DAC while TOP floats, before TRACK.

### Front end, schematic and extracted

The extracted figures come from the same CI run (``signoff run signoff/frontend.toml`` for the sampler rows, ``signoff/mahsar.toml`` for pedestal and SFDR). The schematic figures come from ``signoff sim signoff/frontend.toml frontend_sample --schematic`` and ``signoff sim signoff/mahsar.toml pedestal sfdr --schematic`` on the same circuits.

| Figure | Limit | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext | Bench |
|---|---|---|---|---|---|
| sampler spread (mV) | at most 0.5 | 0.173 / 0.105 | 0.203 / 0.206 | 0.167 / 0.204 | frontend_sample |
| sampler offset (mV) | at least -4 | -1.57 / -2.02 | -1.14 / -1.37 | -2.17 / -2.89 | frontend_sample |
| sampler spread at 1.62 V (mV) | at most 0.5 at ff_hot | | | 3.87 / 7.15, not met | frontend_sample |
| pedestal spread (mV) | at most 0.5 | 0.344 / 0.306 | 0.316 / 0.290 | 0.252 / 0.212 | pedestal |
| front-end SFDR at 0.969 MHz (dB) | at least 66 | 72.14 / 72.32 | 70.75 / 69.14 | 75.46 / 76.54 | sfdr |
| TOP parasitic capacitance (fF) | reported | 29.3 / 63.7 | 29.6 / 63.4 | 28.6 / 61.8 | frontend_sample |

The drawn front end puts 62 to 64 fF of parasitic capacitance on TOP, against 29 fF in the schematic, which raises the gain error. The schematic carries no wiring, so its phase logic runs faster than drawn (see ``doc/design_notes.rst``).

The sampler offset with the dummy working and with its drive held off (``make sampler-offset``, frontend_sample at tt, extracted) is -2.02 mV with the dummy and -4.39 mV with its drive held off, with spreads of 0.105 and 0.106 mV (``doc/sampler_offset.txt``). The dummy takes back about half of the main switch's channel charge. It does not reduce the spread, because that charge is nearly independent of the signal once the switch is bootstrapped. Over 30 fixed seeds at tt (``make sampler-mismatch``, ``doc/sampler_mismatch.txt``) the offset is -2.03 mV with a sigma of 0.031 mV and the worst spread 0.129 mV, so the comparator's 1.30 mV sets the converter's offset spread.

### Crossings

``make crossings`` runs each block's shortest bench once, outside CI, at ss and ff with 1.62 V and 105 C, at ss with 1.98 V and -40 C, and at ss and ff with the passives at the opposite corner. Its record is ``doc/crossings.rst``, with the front end extracted. The whole converter converts at every crossing (INL at most 0.61 LSB over eight DC inputs). The misses there are:

- At ff, 1.62 V and 105 C the sampler spread is 7.15 mV and the pedestal spread 4.92 mV. Node B's lvt pfets leak from TOP when the input comes within 20 mV of VDDA. It is kept as the row ``sampler_spread_fast_low_supply`` and is pending, since the mend is a redesign of node B's switches.
- At ss, 1.62 V and -40 C with resistors and MIM low the pedestal spread is 0.509 mV, because the DAC shrinks to 2.03 pF while the charge given up on TOP stays about the same. A 1.07 um DAC unit would bring it to 0.456 mV, but that changes the plan's DAC, so the crossing is listed in ``signoff/pending``.
- At ss, 1.62 V and 105 C the comparator's old offset search found no single flip point, because the first strobe of a frame flips 0.28 mV lower than the rest. The search now takes the last strobe, and the crossing is the row ``comparator_offset_hot_low_supply`` (0.29 mV).

Model
-----

``model/mahsar_model.sv`` is a real-number SystemVerilog model around the real controller (``rtl/sar_logic.sv``). The held value is the input plus a pedestal polynomial (constant, linear, second and third order) plus kT/C noise. Each decision compares the residue with the trip point plus the comparator's offset and a seeded Gaussian whose sigma is the comparator's noise, and each update moves the residue by its half-bit's share of the DAC, times the DAC's reach and one plus that half-bit's mismatch. Its parameters are read from a file at time 0, and a missing or unknown one stops the run.

The ``model`` bench (``meas/model.py``) measures every parameter at its own corner before it runs the model: an 11-input pedestal run and a 32-sample harmonic run of the front end (extracted), the comparator's offset search and its input-referred noise from ``.noise`` (an estimate, since ngspice has no periodic noise analysis), the DAC's reach, and a fixed-seed draw of the DAC's units from the corner's mismatch models, because the header a command bench gets has mismatch off. It then converts convert_fast's eight DC inputs on transistors and in the model (``code_diff_lsb``), and a 4096-sample coherent sine at 0.970 MHz and -0.5 dBFS in the model (``sndr_db``).

Controller
----------

The controller is synthesised by Yosys for the transistor benches (``scripts/synth_logic.tcl``) and routed by the stock OpenROAD flow on sky130hd (``scripts/flow.sh``, ``flow/``), with the slow and fast corners and a hold margin. The ``flow`` bench times the routed netlist at ss_n40C_1v60 and ff_100C_1v95, each corner loaded alone with its parasitics and a 5% derate. The ``logic`` bench runs the controller inside the model with ideal parameters in Icarus: every code and VALID over a sweep and seeded random inputs, repeated codes, the discarded first frame, EN falling late in a conversion and rising again, and LP changing between frames, then a reset test that counts unknown outputs. ``tests/logic`` is the unit bench of the RTL and of the synthesised gate netlist around an ideal DAC and comparator.

The logic's power comes from OpenSTA with the typical Liberty on the routed netlist, with the activity of a VCD that make writes from an Icarus run of conversions of that netlist, at 24 MHz and at 6 MHz. The transistor decks keep the synthesised netlist, because the routed one (245 cells against 171) made a convert_fast run at tt 63% longer (schematic blocks, front end extracted, on a working copy of the controller; see ``doc/design_notes.rst``).

Layout
------

![Front end layout](doc/frontend_layout.png)

The front end is drawn by Magic scripts (``layout/``) with the kit's device generators, in a 76 x 54.2 um cell. The two bootstraps are one drawn cell, placed mirrored on either side of the switches. The main switch and the dummy share one strip of six 2.1/0.15 um fingers, with the dummy's two fingers each beside a main finger on TOP, so both have the same gate length, orientation and contacts. TOP runs short on metal2, shielded from the clock and phase nets, and guard rings surround the switches and the thick-oxide devices. The auxiliary hold cap (20 x 20 um) and the local phase logic sit below the switches. ``signoff run signoff/frontend.toml`` checks DRC in the kit's KLayout deck and in Magic's full rules, LVS with Netgen, and the sampler rows on the extraction (parasitics c). The plot is drawn by ``scripts/plot_layout.py`` (``make layout-plot``).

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

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | in | 0.2 to 1.6 V | input |
| VREFH, VREFL | in | 1.6 V, 0.2 V | references, decoupled at the pins (the benches drive them through 10 ohm with 100 pF) |
| CLK | in | VDDD | 24 MHz (fast) or 6 MHz (low power), 50% duty |
| EN | in | VDDD | low holds the controller in reset, opens both switches and turns the comparator bias off |
| LP | in | VDDD | high selects low-power mode (comparator bias at a quarter), taken at the start of a frame |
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

Every part of the specification is built: the whole converter on transistors with its front end drawn and judged extracted, the real-number model and its bench, the controller's flow, its bench and reset test, the power rows, the four planted faults and the datasheet (``doc/datasheet.rst``). ``signoff/pending`` lists what is not met: the two device-stress rows, the sampler spread at ff with 1.62 V and 105 C, and the crossing of ss, 1.62 V, -40 C with the passives low. CI took 2927 s (49 minutes) on 8 cores for commit a0351fd, against a budget of 60 minutes.
