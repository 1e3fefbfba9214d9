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
 CLK, EN, LP ----------------------------------> sar_logic <-+
                                                     +--> TRACK, HOLD, JOIN, STROBE, LP_SYNC
                                                     +--> DOUT[9:0], VALID
```

Results
-------

The converter's figures come from one ``signoff run signoff/mahsar.toml`` in the ``.ci/run`` of commit 4610772 in a clean clone (2263 s). An earlier run of commit 3c55ef3 gave the same figures in 1958 s. Later commits change only documents. The front end is simulated from its extracted layout there, and every other block from its schematic, with the controller as synthesised kit cells on transistors. Signoff marks these rows as met or missed on the schematic, because the other blocks are not drawn. A row not met, and every part not built yet, is listed in ``signoff/pending``.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| INL, fast mode, 8 DC inputs (LSB) | at most 3 | 0.46 | 0.42 | 0.42 | convert_fast |
| INL, low-power mode, 8 DC inputs (LSB) | at most 3 at tt | 0.46 | | | convert_low |
| gain error, fast mode (%) | reported | 2.59 | 2.02 | 3.37 | convert_fast |
| offset at 0.2 V, fast mode (LSB) | reported | -14.3 | -11.0 | -19.1 | convert_fast |
| comparator offset sigma, fast and low power, 30 seeds (mV) | at most 2 | 1.30, 1.27 | | | comparator_offset |
| comparator flip point at ss, 1.62 V, 105 C, nominal (mV) | within 0.68 | | 0.29 (105 C) | | comparator_offset |
| front-end device stress (V) | at most 1.98 | 1.879 | 1.851 | 2.070, not met | sequence |
| front-end device stress at ss, -40 C, 1.98 V (V) | at most 1.98 | | 2.152, not met | | sequence |
| pass-switch residue at the end of its window (mV) | at most 0.68 at ss_cold | | 0.388 | | sequence |
| comparator reference error in the first kept frame after power-up (mV) | at most 0.68 | 0.22 | 0.42 | 0.14 | wake_up |
| VDDA and reference power, fast and low power (uW) | reported | 85.7, 30.3 | | | convert_fast, convert_low |
| logic power on transistors, fast and low power (uW) | reported | 29.4, 7.3 | | | convert_fast, convert_low |

The power rows of the specification (400 and 120 uW) add the logic's power from the OpenROAD report, so they stay open until the controller's flow is built. The device-stress rows are the project's own. At ff_hot and at the cold high-supply crossing VDDA is 1.98 V, so a node between the rails has no margin. Three attempts on the front end are recorded in ``doc/stress_attempts.rst``.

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

The sampler offset with the dummy working and with its drive held off (``make sampler-offset``, frontend_sample at tt, extracted) is -2.02 mV with the dummy and -4.39 mV with its drive held off, with spreads of 0.105 and 0.106 mV (``doc/sampler_offset.txt``). The dummy takes back about half of the main switch's channel charge. It does not reduce the spread, because that charge is nearly independent of the signal once the switch is bootstrapped.

### Crossings

``make crossings`` runs each block's shortest bench once, outside CI, at ss and ff with 1.62 V and 105 C, at ss with 1.98 V and -40 C, and at ss and ff with the passives at the opposite corner. Its record is ``doc/crossings.rst``, with the front end extracted. The whole converter converts at every crossing (INL at most 0.61 LSB over eight DC inputs). The misses there are:

- At ff, 1.62 V and 105 C the sampler spread is 7.15 mV and the pedestal spread 4.92 mV. Node B's lvt pfets leak from TOP when the input comes within 20 mV of VDDA. It is kept as the row ``sampler_spread_fast_low_supply`` and is pending, since the mend is a redesign of node B's switches.
- At ss, 1.62 V and -40 C with resistors and MIM low the pedestal spread is 0.509 mV, because the DAC shrinks to 2.03 pF while the charge given up on TOP stays about the same. A 1.07 um DAC unit would bring it to 0.456 mV, but that changes the plan's DAC, so the crossing is listed in ``signoff/pending``.
- At ss, 1.62 V and 105 C the comparator's old offset search found no single flip point, because the first strobe of a frame flips 0.28 mV lower than the rest. The search now takes the last strobe, and the crossing is the row ``comparator_offset_hot_low_supply`` (0.29 mV).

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
| track | r0 to r1 | DAC at mid, both comparator inputs on VTRIP, main and aux switches on |
| sample | r1 | main and aux switches open |
| join | f1 | node B leaves the aux hold node and joins TOP, the comparator's TOP side joins TOP |
| decide | r2 to r11 | one strobe per cycle while CLK is high |
| update | f2 to f10 | each decision moves one half of the next DAC bit |
| result | f11 | last bit taken, DOUT and VALID update, JOIN opens and the dummy turns off |

VALID pulses once for every completed conversion, also when the code repeats. DOUT holds the last result until the next one.

EN must rise at least 4 us after VDDA, VDDD and the references are within range, so that VTRIP has settled. After EN rises the controller takes two clock edges to synchronise it, then runs a 12-cycle wake frame with no sampling, in which the comparator's bias comes on while both its inputs sit on VTRIP. The first frame after the wake frame is discarded (the bootstrap capacitors charge, and no VALID is given), so the first VALID comes 38 cycles after EN rises.

EN falling clears TRACK, HOLD and JOIN at once and abandons the conversion. The DAC code is held for at least half a cycle more, until the dummy is off, and then returns to mid. DOUT clears to 0 and no VALID is given.

Status
------

The whole converter is on transistors, and its front end is drawn and judged extracted. The real-number model, the controller's OpenROAD flow and its self-checking bench around the model, the power rows and the datasheet are not built yet. ``signoff/pending`` lists each of them with every row not met. CI took 2263 s (38 minutes) on 8 cores for commit 4610772, and 1958 s for commit 3c55ef3, against a budget of 60 minutes.
