Device stress attempts
======================

The ``device_stress`` rows hold every 1.8 V device pair (gate to source, gate to drain, drain to source, the junctions, and gate to bulk while the channel is off) at or below 1.98 V. The devices are those in the front end or with a terminal on TOP, on a comparator input or on a DAC bottom plate, read from the netlist that was simulated. Attempts 1 to 5 judged the front end alone. At ff_hot and at the cold high-supply crossing VDDA itself is 1.98 V, so a node between the rails has no margin, and any edge that rings past a rail or any node that leaves the rails misses the row.

What the sequence bench shows
-----------------------------

We read the worst pair and its time in the stress measure's record of each run. At ff_hot (schematic) the baseline is 2.094 to 2.099 V over two runs, made after the estimated wire loads were removed and the delay capacitors were sized for their drawn wiring. Two causes add up there:

- The main bootstrap's bottom plate dips about 0.1 V below ground at turn-on. The first gate charge flows through the 2/0.5 um ground switch while the thick-oxide devices above it see the full boosted gate.
- The edges of HOLD, JOIN and the two delay nodes overshoot the rails by 46 to 66 mV, because the gate capacitance that each drives couples its edge back onto the node.

At ss, -40 C and 1.98 V the worst pair is JOIN's pfet, gate to source, at 2.150 V. It comes after EN falls late in a conversion at 0.2 V. The front end is then off and TOP floats, and when the DAC returns to mid TOP falls to -0.17 V while JOIN's gate sits at VDDA.

On the extracted front end (``signoff run signoff/mahsar.toml`` in the CI runs of commits 3c55ef3 and 4610772, which agree) the row gives 1.879, 1.851 and 2.070 V at tt, ss_cold and ff_hot. The worst pair at ff_hot is the main bootstrap's ground switch from gate to drain, as its bottom plate dips below ground. At the cold high-supply crossing it is 2.152 V, on JOIN's pfet between TOP and its well at VDDA.

Attempts
--------

Each attempt was a variant of ``cells/bootstrap.spice`` or ``cells/frontend.spice`` simulated with ``signoff sim signoff/mahsar.toml sequence --corner ff_hot --schematic`` and then at the cold high-supply crossing. The run folders lay under ``build/`` and were not kept, so the figures below are those read from their logs at the time. None of the variants was kept.

.. list-table::
   :header-rows: 1
   :widths: 8 46 16 16

   * - Attempt
     - Change
     - ff_hot (V)
     - ss, -40 C, 1.98 V (V)
   * - baseline
     - the front end as committed
     - 2.094 to 2.099
     - 2.150
   * - 1
     - 200 fF of MIM from the main bootstrap's bottom plate to ground, so the first gate charge comes from that capacitor, and node B's ground switch released one delay stage later
     - 2.079
     - 2.150
   * - 2
     - the bottom-plate ground switch shortened from 0.5 to 0.25 um, with the same later release of node B
     - 2.080
     - 2.150
   * - 3
     - attempt 2 with node B's ground switch at 0.42/0.25 um
     - 2.111
     - 2.150

Attempts 1 and 2 removed most of the bottom plate's dip, and the worst pair then moved to the edge overshoot of HOLD and JOIN, which no change in the bootstrap touches. Attempt 3 made node B's release faster and worse. The cold high-supply figure did not move in any attempt, because it comes from the controller and not from the front end.

Attempt 4, in the controller
----------------------------

We tried a park in ``rtl/sar_logic.sv``: after EN falls the DAC holds its code while TOP floats, TRACK is turned back on two edges later, and the DAC returns to mid only while the main switch holds TOP on the input. The park lasted through the wake frame, so the comparator's inputs stayed on VTRIP while its bias started (``wake_up`` gave 0.22, 0.42 and 0.15 mV at tt, ss_cold and ff_hot with the bench's TRACK drive changed to match). The sequence bench (``signoff sim``, front end extracted) then gave 2.145 V at ss, -40 C, 1.98 V and 2.132 V at ff_hot, worse than before at ff_hot. The park was not kept.

The runs showed why. TOP fell to -0.165 V (ss, 1.98 V, -40 C) and -0.152 V (ff_hot) while the main switch was on and the input sat at 0.2 V, so holding TOP on the input does not help. The return to mid moves every switching half-bit at once with the edges of the logic's buffers (about 0.3 ns), and the halves that hold their reference cannot hold their plates against that edge, so TOP and the holding plates are pulled down together and TOP swings about 1.6 times its final step before the holding drivers restore it within about 2 ns. The 100 ohm source cannot supply that charge in time either. We checked this on the DAC alone, with TOP floating at 0.9 V and every DACN input rising at once (ss, -40 C, 1.98 V, schematic):

.. list-table::
   :header-rows: 1

   * - DACN edge
     - TOP minimum (V)
   * - kit buffer (buf_2)
     - -0.214
   * - 0.3 ns ramp
     - -0.230
   * - 2 ns ramp
     - -0.051
   * - 4 ns ramp
     - 0.058
   * - 6 ns ramp
     - 0.115

TOP ends at 0.203 V in every case. The same return happens at the start of every frame, so a low input after a low code gives the same dip in normal operation. The sequence bench's inputs are now 0.2, 0.2, 1.6, 1.6 and 0.2 V, so each end of the range follows itself and the other end at the same length of run. With the committed controller it gives 1.916 V at tt (from 1.879 V), 1.851 V at ss_cold and 2.151 V at ss, -40 C, 1.98 V (``signoff sim``, front end extracted), and the worst pair at tt is now JOIN's pfet as TOP dips at a frame start.

Attempt 5, in the DAC
---------------------

We widened every bottom-plate driver four times (``scripts/gen_cdac.py``), so that a holding half keeps its plate while the others return to mid, and the logic's buf_1 outputs take about 1 ns to swing the larger gates. The DAC alone with a floating TOP and DACN driven by buf_1 gives:

.. list-table::
   :header-rows: 1

   * - Driver width
     - TOP minimum at ss, -40 C, 1.98 V (V)
     - TOP minimum at ff_hot (V)
   * - as drawn
     - -0.147
     - 0.077
   * - two times
     - 0.094
     - 0.185
   * - four times
     - 0.183
     - 0.203

In the sequence bench the return after EN falls then stayed above 0.160 V, but the frame starts got worse. With the main switch on, the DAC's charge must come from the input through 100 ohm, and the stronger drivers move the plates faster, so the input pin follows TOP. In the CI run of commit 3a0a1c1 (``.ci/run`` in a clean clone, front end extracted) the row gave 2.036 V at tt, 2.067 V at ss_cold and 2.108 V at ff_hot, and 2.148 V at ss, -40 C, 1.98 V. At ss_cold TOP reached 2.067 V and the input pin 1.725 V when a high input followed a high code, and at ss, -40 C, 1.98 V TOP fell to -0.168 V and the pin to 7 mV when a low input followed a low code. The pedestal spread also rose from 0.306, 0.290 and 0.212 mV to 0.327, 0.315 and 0.214 mV, and the crossing of ss, 1.62 V, -40 C with the passives low from 0.509 to 0.564 mV. The drivers were returned to their settling size.

With the drawn drivers and the sequence bench's new inputs, the CI run of commit a0351fd (front end extracted) gives 1.916 V at tt, 1.851 V at ss_cold, 2.133 V at ff_hot and 2.151 V at ss, -40 C, 1.98 V.

Attempt 6, the frame
--------------------

The DAC now returns to mid at r0, half a cycle after JOIN has opened and the dummy has turned off, while TOP floats. The main switch has a phase of its own (SAMPLE, f0 to r1) and closes on the new input only after the return, while the aux T/H and the comparator's input resets keep TRACK (r0 to r1). The bottom-plate drivers are twice as wide, so that the holding halves keep their plates while the others swing. On the DAC alone with a floating TOP and every N half returned by buf_1 cells, TOP's minimum is 0.106 V at ss, -40 C, 1.98 V (-0.105 V with the drivers as drawn before) and 0.210 V at ff_hot (schematic, scratch runs). A third of the width again gives 0.180 V, which was not taken, because wider drivers load the controller's cells.

EN falling late with the clock then stopped is mended in the controller. The front end reports on RELEASED that the dummy has been off for one slow stage, and with EN low the DAC parks at mid on that signal without the clock. The ``restart`` bench (EN falls in cycle 10 at 0.2 V, the clock stops for 2 us while a bench resistor lets TOP leak to the input, then restarts) shows the difference at tt on the schematic front end. The controller as it was held its low code through the stop and took TOP to -0.525 V at the restart (2.325 V on JOIN's pfet, gate to source). The new controller parks the DAC within a few nanoseconds of EN falling, TOP goes from 0.886 to 0.146 V and then 0.19 V, and nothing moves at the restart.

In the sequence benches of the CI run of commit fe5ab0c (front end extracted) TOP's lowest point is 0.138 V at tt, 0.158 V at ss_cold, 0.056 V at ff_hot and 0.016 V at ss, -40 C, 1.98 V, against -0.17 V before.

Attempt 7, the phase edges and plates at 1.98 V
-----------------------------------------------

The remaining front-end pairs over 1.98 V at ff_hot and at ss, -40 C, 1.98 V come from edges and plate dips of tens of millivolts. We changed the driven gates and not the chain's delay:

- The slow stages driven by a fast phase edge (XMTRACK1_P, XMHOLD1_P, XMDUMMYDELAY1_P, XMJOINDELAY1_P and the bootstrap's XMDELAY1_P) have a 0.42/0.25 um pfet in place of 0.84/0.5 um. The ratio and the delay are the same, and the channel charge that lifted the output about 60 mV over VDDA as the pfet turned off is a quarter.
- HOLD sits at the bottom of the drive_b stack. In the middle its channel rose with the inner nodes at f1 and lifted HOLD, which the controller drives from an and2_0, to 2.047 V.
- The bootstrap's gate pass is 1.5 um wide (was 3 um), which halves the gate charge current through the bottom-plate ground switch, and that switch is 2/0.25 um (was 2/0.5). The main bottom plate's dip at turn-on went from -0.097 to about -0.05 V, and the pass gate's dip at the main's turn-off at ss, -40 C, 1.98 V from -0.163 V to within the rails.
- Node B's own ground switch is 0.42/0.5 um (was 1/0.5), so its channel charge at release is smaller.

Two variants did not work. Two 0.42/0.25 um nfets in series in the slow stages put the channel charge on the inner node, which fell to -0.36 V (2.199 V at ff_hot and 2.357 V at ss, -40 C, 1.98 V). The narrower gate pass alone left node B's release dip at -0.112 V, because that dip comes from the ground switch's own charge.

In the whole converter (short deck of three frames, schematic) the front end's worst pair went from 2.100 to 2.063 V at ff_hot and from 2.143 to 2.059 V at ss, -40 C, 1.98 V. What is left is HOLD's own edge from its and2_0 (2.059 V at f11 and -0.05 V at r1, on a net that carries only the front end's gates), node B at -0.075 V after its ground switch releases in the 1.6 V frame, and overshoots of 20 to 40 mV on the inverters of the phase logic, on SAMPLE and on JOIN. The sampler spread stayed at 0.119, 0.102 and 0.208 mV and the pedestal spread moved from 0.335 to 0.340 mV at ss_cold and from 0.268 to 0.280 mV at ff_hot (schematic).

Attempt 8, the comparator's preamp outputs
------------------------------------------

The device list now comes from the simulated netlist, and it takes in the comparator's input pair. Its drains, the preamp outputs PREN and PREP, leave the rails at every corner: 2.316 V at tt and 2.677 V at ff_hot in the sequence benches. When the preamp is saturated in the first decisions of a frame, one output sits at VDDA through its 48 kohm load. At the latch reset the StrongARM's reset pfets pull its internal nodes up, and the input device whose gate is that output is on, so its channel and the latch tail rise from about 0 to 1.2 V and its gate-channel capacitance (about 27 fF) puts about 30 fC on the output, which carries about 55 fF. The kick was always there. The old measure did not read the comparator.

We tried three changes on a comparator rig of our own (TOP on 2.7 pF through 100 ohm, fast and low-power mode), none of them kept:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change
     - tt (V)
     - ff_hot (V)
     - ss, -40 C, 1.98 V (V)
   * - comparator as drawn
     - 2.374
     - 2.730
     - 2.544
   * - two lvt diodes between PREN and PREP, DEC reset pfets at 0.42/0.15 um
     - 1.946
     - 2.101
     - not run
   * - the same diodes, DEC reset pfets removed (the DEC nodes reset through the latch pfets)
     - 1.862
     - 2.017
     - 2.027
   * - the same with 6 x 6 um of MIM on the bias node against the EN edge
     - not run
     - 2.012
     - not run

The figures are the preamp outputs' peaks. The best variant costs no power and kept the offset (0.83 mV sigma over 10 seeds at tt in fast mode), but it still leaves the rails at 1.98 V, and the rig showed the comparator's logic over the limit as well (2.09 V from drain to source on a wake-latch stack device at tt, 2.30 V at ss, -40 C, 1.98 V), from edges that no change inside the comparator removes. The way left is to take the latch's input pair off a floating tail (clocked switches between the input drains and the latch, with the sources on VSS) together with the clamp, which has not been tried.

In the CI run of commit fe5ab0c (front end extracted) every stress deck gives 2.316 V at tt, 1.980 V at ss_cold and 2.677 V at ff_hot, and the two sequence decks 2.488 V at ss, -40 C, 1.98 V, each on the preamp's input device XP1 from drain to bulk. The front end's own worst is 1.866 to 1.870 V at tt, 1.730 to 1.866 V at ss_cold, 2.062 to 2.063 V at ff_hot and 2.058 to 2.067 V at ss, -40 C, 1.98 V, and the DAC's 1.699 to 1.947 V.

Where the mend lies
-------------------

- The frame and the park (attempt 6) removed TOP's dips below ground, at the frame start and after a stopped clock.
- The front end's edges at 1.98 V (attempt 7) are down to about 2.06 V. What is left needs the controller's phase outputs to reach the front end through cells that hold their nets, and node B's ground release to put less charge on it.
- The comparator's preamp outputs (attempt 8) need the latch's input pair moved off its floating tail.

The rows stay in ``signoff/pending`` with these figures until that work is done.
