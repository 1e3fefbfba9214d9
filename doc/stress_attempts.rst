Device stress attempts
======================

The ``device_stress`` row holds every front-end device pair (gate to source, gate to drain, drain to source) at or below 1.98 V over the ``sequence`` bench. At ff_hot and at the cold high-supply crossing VDDA itself is 1.98 V, so a node between the rails has no margin, and any edge that rings past a rail or any node that leaves the rails misses the row.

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

Where the mend lies
-------------------

- At ff_hot the phase nets' overshoot must shrink to a few tens of millivolts. Slower phase edges in the local phase logic would do that, but they take time from the sampling window at ss_cold, so the change needs the sampling budget reworked with it. It has not been simulated.
- At the cold high-supply crossing, and at ff_hot once a low input follows a low code, the DAC's return to mid must not pull TOP past a rail while the main switch is on. The return would have to happen while TOP floats, before TRACK, with drivers strong enough to hold their plates (attempt 5), and tracking would move to f0 to r1, which one half cycle allows at ss_cold. It changes the frame and every bench that drives the frame's phases itself, and it has not been built.

Both rows stay in ``signoff/pending`` with these figures until that work is done.
