mahsar datasheet
================

mahsar is a 10-bit single-ended SAR ADC IP for SKY130. It converts 0.2 to 1.6 V at 2 MS/s from a 24 MHz clock, or at 0.5 MS/s from a 6 MHz clock in low-power mode, on one 1.62 to 1.98 V supply from -40 to 105 C. It is meant for a processor's on-die power manager, which reads core-rail droop and thermal-diode voltages with it.

The input is sampled on the top plate (TOP) of a 2.71 pF split-capacitor DAC by a bootstrapped nfet_01v8 switch. A half-width dummy switch with source and drain on TOP takes back the main switch's channel charge, with its gate bootstrapped from an auxiliary track-and-hold of the input. The conversion walks TOP back to a 0.9 V trip point set by a resistor divider between the references. A preamp and a StrongARM latch make the decisions, and a controller in sky130_fd_sc_hd cells runs the frame. Offsets are untrimmed.

Block diagram
-------------

::

              VREFH  VREFL                                VDDA  VDDD  VSS
                |      |
   VIN ----> [frontend] ------ TOP -----+------------------+
              main switch, dummy,       |                  |
              aux T/H, 2 bootstraps  [cdac]           [comparator] <-- VTRIP <-- [tripref]
                  ^                  1024 half-units    preamp, StrongARM,       divider
                  |                     ^               SR latch
                  | TRACK HOLD JOIN     | DACP/DACN[8:0]   | DECISION
                  |                     |                  |
   CLK, EN, LP -> [sar_logic] ----------+------------------+
                  sky130_fd_sc_hd  -------> DOUT[9:0], VALID

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 6 16 64

   * - Port
     - Dir
     - Level
     - Function
   * - VIN
     - in
     - 0.2 to 1.6 V
     - Input. The benches drive it through 100 ohm.
   * - VREFH, VREFL
     - in
     - 1.6 V, 0.2 V
     - DAC references. The trip-point divider also runs between them.
   * - CLK
     - in
     - VDDD
     - 24 MHz in fast mode, 6 MHz in low-power mode, 50% duty.
   * - EN
     - in
     - VDDD
     - Asynchronous. Low holds the controller in reset and turns the preamp bias off.
   * - LP
     - in
     - VDDD
     - Asynchronous. High selects low-power mode (bias resistor four times longer, so the comparator's bias current falls to a little over a quarter) from the next frame.
   * - DOUT[9:0]
     - out
     - VDDD
     - Last result, straight binary, 0 at VREFL.
   * - VALID
     - out
     - VDDD
     - High for one CLK cycle with each new result, also when the code repeats.
   * - VDDA, VDDD, VSS
     - supply
     - 1.62 to 1.98 V
     - VDDA feeds the analog blocks and VDDD the controller alone. Both must be at the same voltage.

Operation
---------

A conversion frame is 12 clock cycles in either mode. Cycle k runs from rising edge r(k) to r(k+1), and f(k) is its falling edge.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Event
     - Time
     - Action
   * - return
     - r0
     - JOIN opened and the dummy turned off half a cycle earlier. The DAC returns to mid while TOP floats, so the input supplies none of its charge.
   * - track
     - r0 to r1
     - Both comparator inputs sit at VTRIP and the aux T/H follows VIN.
   * - main on
     - f0 to r1
     - The main switch closes on the new input (SAMPLE) and takes TOP from the last sample to VIN.
   * - sample
     - r1
     - The main switch and the aux T/H open. The input is sampled here.
   * - drive
     - just after r1
     - The dummy's bootstrap turns on from the aux hold node.
   * - join
     - f1
     - The dummy's bottom plate leaves the aux hold node and joins TOP. The comparator's TOP-side gate joins TOP.
   * - decide
     - r2 to r11
     - Ten strobes. The StrongARM evaluates while CLK is high.
   * - update
     - f2 to f10
     - The controller takes each decision and switches one half of the next bit.
   * - result
     - f11
     - The last decision is taken, DOUT and VALID update, JOIN opens and the dummy turns off.

EN is synchronised by two flip-flops. A wake frame of 12 cycles follows with no sample, so that the bootstrap capacitors, the preamp bias and VTRIP settle. The next frame converts, but its result is discarded. The first VALID rises on the falling edge after the 38th rising CLK edge that follows EN, which is about 1.6 us at 24 MHz and 6.3 us at 6 MHz. A result follows every 12 cycles after that.

LP is taken at the start of a frame, so the frame in progress always finishes in its own mode. The clock must change rate together with LP. The power bench switches both at a frame boundary without a discarded frame and checks the codes of the frames that follow.

When EN falls the controller stops at once. TRACK, SAMPLE, HOLD and JOIN clear, so both switches open and the conversion in progress is abandoned without a VALID. The DAC code is held until the front end reports the dummy off on RELEASED, one slow stage after its gate has fallen, and the DAC then parks at mid and DOUT clears to 0 without the clock. The clock may therefore stop at any time after EN falls. While EN is low TOP floats and the preamp bias is off.

Electrical characteristics
--------------------------

Unless a row names another run, each figure comes from the CI run of commit fe5ab0c (``signoff run signoff/mahsar.toml``), with the front end simulated from its extracted layout and every other block, the controller included, from its schematic. Typical is tt (1.8 V, 25 C). The minimum and maximum are taken over tt, ss_cold (ss, 1.62 V, -40 C, resistors and MIM high) and ff_hot (ff, 1.98 V, 105 C, resistors and MIM low).

.. list-table::
   :header-rows: 1
   :widths: 38 9 9 9 8 27

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - Resolution
     -
     - 10
     -
     - bit
     -
   * - LSB at 1.4 V of reference span
     -
     - 1.367
     -
     - mV
     -
   * - Sample rate, fast and low-power mode
     -
     - 2, 0.5
     -
     - MS/s
     -
   * - INL, fast mode, 8 DC inputs, best-fit line
     - 0.31
     - 0.46
     - 0.46
     - LSB
     - convert_fast
   * - INL, low-power mode, 8 DC inputs (tt only)
     -
     - 0.46
     -
     - LSB
     - convert_low
   * - Gain error, fast mode
     - 1.98
     - 2.59
     - 3.36
     - %
     - convert_fast
   * - Offset, fitted code at 0.2 V, fast mode
     - -19.0
     - -14.3
     - -10.6
     - LSB
     - convert_fast
   * - Pedestal spread, 11 DC inputs, offset and gain removed, TRACK, SAMPLE and HOLD switched together (see below)
     - 0.193
     - 0.326
     - 0.326
     - mV
     - pedestal
   * - Sampler offset on the DAC
     - -3.57
     - -1.68
     - -1.02
     - mV
     - pedestal
   * - DAC reach (share of the ideal step at TOP)
     - 0.9372
     - 0.9547
     - 0.9673
     -
     - pedestal
   * - Front-end SFDR, 0.969 MHz, -0.5 dBFS
     - 69.3
     - 71.9
     - 75.9
     - dB
     - sfdr
   * - Comparator offset sigma, 30 seeds, fast and low-power mode (tt)
     -
     - 1.76, 1.74
     -
     - mV
     - comparator_offset
   * - Comparator reference error in the first kept frame after power-up
     - 0.14
     - 0.22
     - 0.44
     - mV
     - wake_up
   * - SNDR on the model, 0.970 MHz, -0.5 dBFS
     - 59.66
     - 60.36
     - 60.36
     - dB
     - model
   * - Model against transistors, worst code difference, 8 DC inputs
     -
     - 1
     - 1
     - LSB
     - model
   * - Supply and reference power, fast mode (tt)
     -
     - 181.4
     -
     - uW
     - power
   * - Supply and reference power, low-power mode (tt)
     -
     - 54.56
     -
     - uW
     - power

The gain error is positive because the DAC moves TOP by 2 to 3% less than its ideal step (the pedestal bench fits 0.968 to 0.980, and gauges the reach of its largest half at 0.937 to 0.967 with the comparator joined), since TOP also carries the switches' and the comparator's capacitance. Each LSB of input then spans slightly more than one code. Offset and gain error are untrimmed and are given as measured, not bounded.

The pedestal bench drives TRACK, SAMPLE and HOLD through identical buffers, where in the converter the controller drops SAMPLE and raises HOLD after TRACK through its own gates. At ff_hot the aux T/H opens only one short slow stage after TRACK, so there the spread rises with the controller's delay from TRACK to SAMPLE, and the minimum of 0.193 mV is the bench's figure, not the converter's. The stretch target of 0.2 mV is missed at tt and ss_cold, and the bench's figure at ff_hot does not show it met there. Solved with KLU (clean-clone CI run of commit 8732889, extracted) the same deck gives 0.3255, 0.2949 and 0.226 mV at tt, ss_cold and ff_hot: at ff_hot a change of solver alone moved the inputs' residues by up to 27 uV, so the figure there carries about 0.03 mV of numerical spread.

Input range
-----------

The fitted offset and gain put codes 0 and 1023 a little inside the 0.2 to 1.6 V span. Inputs outside the range below read 0 or 1023. The bounds come from the convert_fast fit on eight inputs from 0.25 to 1.55 V (CI run of commit fe5ab0c), so they hold to about 2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest input above code 0 (V)
     - Highest input below code 1023 (V)
   * - tt
     - 0.219
     - 1.584
   * - ss_cold
     - 0.214
     - 1.587
   * - ff_hot
     - 0.225
     - 1.580

Offset spread from mismatch
---------------------------

Mismatch moves the converter's offset through the sampler and the comparator. Both are measured at tt over 30 fixed seeds.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma (mV)
     - Run
   * - Sampler offset, frontend_sample bench, extracted front end
     - 0.031
     - ``make sampler-mismatch``, record in ``doc/sampler_mismatch.txt``
   * - Comparator, fast and low-power mode, schematic
     - 1.76, 1.74
     - comparator_offset, CI run of commit fe5ab0c
   * - Both, root sum of squares, fast mode
     - 1.76
     -

The comparator dominates, at about 1.3 LSB of sigma, and the figure includes the trip divider's own mismatch, since the bench drives TOP at the nominal trip point. The sampler's mean offset is -2.03 mV over the seeds, with a worst spread of 0.129 mV. With the dummy's drive held off the mean offset is -4.39 mV, so the dummy takes back about half of the main switch's charge.

Power
-----

The power rows are judged at tt only. VDDA and the two references are measured on transistors over four kept frames in each mode (the power bench, logic on transistors), and the controller's share comes from OpenSTA's report on its netlist with the typical Liberty at the mode's clock.

.. list-table::
   :header-rows: 1

   * - Part
     - Fast mode (uW)
     - Low-power mode (uW)
   * - VDDA (frontend, comparator, DAC drivers)
     - 72.17
     - 20.43
   * - VREFH and VREFL (DAC and trip-point divider)
     - 11.99
     - 9.83
   * - Controller (OpenSTA report)
     - 97.2
     - 24.3
   * - Total (the specification's limits are 400 and 120)
     - 181.4
     - 54.56

In the same run the controller draws 30.2 and 7.5 uW on the kit's cell netlists, which carry no cell or wiring parasitics. The trip-point divider alone draws about 6.2 uA between the references. The reference power follows the code, so the bench spreads its four inputs over the range.

Plots
-----

.. figure:: datasheet_transfer.png

   Codes and INL on the eight DC inputs of convert_fast and convert_low at tt, CI run of commit fe5ab0c, extracted front end and schematic elsewhere.

.. figure:: datasheet_pedestal.png

   Pedestal residual against input at each corner, with offset and gain removed, pedestal bench, CI run of commit fe5ab0c, extracted front end.

.. figure:: datasheet_spectrum.png

   Spectrum of the model's 4096-sample sine at 0.970 MHz and -0.5 dBFS at tt, model bench, CI run of commit fe5ab0c, parameters from that corner's block runs with the front end extracted.

.. figure:: frontend_layout.png

   The drawn front end (Magic, 76 x 54.2 um).

Integration
-----------

- **References.** The benches drive VREFH and VREFL from 10 ohm with 100 pF to VSS at each pin. The DAC draws its switching charge from them at every update, so the decoupling must stay at the pins. A larger source impedance has not been simulated.
- **Input.** The input is sampled at r1 after half a cycle of tracking by the main switch (f0 to r1), which settles a full-scale step to 0.1 LSB through 100 ohm at ss_cold. A source above 100 ohm shortens that margin.
- **EN.** EN should rise once the supplies and references are up. The wake_up bench raises it 4 us after the supplies and finds the first kept frame's reference within 0.42 mV. The controller already drops the first frame, so every result marked by VALID can be used.
- **Clock.** The clock needs a 50% duty cycle, because the StrongARM evaluates while CLK is high and the DAC updates on the falling edge. The benches use 0.2 ns edges through 50 ohm. Read DOUT on the rising CLK edge while VALID is high, since both change on the falling edge.
- **Mode change.** Change LP and the clock rate together. A clock at 24 MHz with LP high has not been simulated.

Open items
----------

- Device stress exceeds the 1.98 V limit of the 1.8 V devices at tt (2.316 V), ff_hot (2.677 V) and ss, -40 C, 1.98 V (2.488 V) in the stress benches, extracted front end. A saturated preamp output of the comparator is kicked above VDDA at each latch reset. The front end's own worst is 2.063 V at ff_hot and 2.067 V at ss, -40 C, 1.98 V, from phase edges. TOP itself stays above ground, also when the clock stops after EN falls.
- The sampler spread is 23.2 mV at ff, 1.62 V and 105 C (frontend_sample, extracted, with the comparator's join held open), because node B's lvt pfets leak when the input nears VDDA. Inputs above 1.58 V at that crossing convert with several LSB of error.
- The pedestal spread is 0.509 mV at ss, 1.62 V, -40 C with the resistors and MIM low (``make crossings``), against 0.5 mV.
