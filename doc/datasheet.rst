currentmixsplit datasheet
=========================

currentmixsplit splits a 0 to 200 MHz differential input into two channels of 0 to 100 MHz for
two 200 MS/s converters that sample in opposite phase, so that the pair samples at 400 MS/s.
Each channel multiplies the input by a 50% square wave at 200 MHz in a 0/1 Gilbert sampler,
filters the product with a fourth-order Butterworth lowpass near 115 MHz and drives its
converter through a source follower. Channel 1 is chopped by the complement of channel 0's
clock, so the folded upper band arrives with opposite sign in the two channels and the
interleaved samples rebuild the whole band. With matched channels no processing is needed. A
channel mismatch leaves an image at 200 MHz minus the input frequency, which an alias-correction
FIR on channel 1 removes (Centurelli, Monsurro, Tommasino, Trifiletti, "A Novel Parallel
Digitizer With a Pulseless Mixing-Filtering-Processing Architecture and Its Implementation in a
SiGe HBT Technology at 40GS/s", IEEE Access, 2023, sections II.A and II.B).

The IP is hand-written SPICE on the SKY130 1.8 V devices. The two mixers are drawn in Magic from
the kit's device generators, and every figure that a mixer takes part in comes from their
capacitance-only extraction, with the other cells as schematics with estimated wire loads. A
level loop holds the filters' internal level from a replica of the device whose headroom it
protects, so that the channel's level and linearity hold at the kit's skewed process corners
too. A serial mode controller, synthesised onto the kit's standard cells, selects normal operation, a
through mode of either channel for test, or both channels off, and drives a divided clock to the
mon pin. A real-number SystemVerilog model of both channels reproduces the transistors' image,
and a script computes each part's alias-correction FIR from tone-pair measurements on the tester.
Each figure below says whether it comes from the model, the schematic or the extracted mixers,
and names its run.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 100 C
   * - Bias current
     - 50 uA into ibias
   * - Clock
     - 400 MHz, sine or square, 0.3 Vpp to rail to rail, through 50 ohm; AC-coupled inside
   * - Input
     - 0 to 200 MHz, 400 mVpp differential full scale, common mode 1.05 to 1.20 V, DC-coupled
   * - Channel load
     - 0.5 pF per output
   * - Test pin load
     - 2 pF

Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high resistance and capacitance),
ss_hot (ss, 1.71 V, 100 C, high) and ff_cold (ff, 1.89 V, 0 C, low). Mismatch runs use fixed seeds.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, for the analog front end and the mode controller
   * - in_p, in_n
     - input
     - Differential input, shared by both channels
   * - clk_in
     - input
     - 400 MHz clock
   * - ibias
     - input
     - 50 uA bias current into the pin
   * - out0_p, out0_n, out1_p, out1_n
     - output
     - Channel outputs, 0.5 pF each
   * - test_out
     - output
     - Analog test pin: channel 0's or channel 1's p output in the through modes, 2 pF
   * - sclk, sdi, sle
     - input
     - Serial interface of the mode controller, CMOS levels of vdd
   * - rst_n
     - input
     - Asynchronous reset of the controller, active low
   * - mon
     - output
     - ck200 divided by 64 (3.125 MHz in normal mode), 2 pF

Inside the IP, the controller drives run, force_set, force_clear, bias_en, sel0, sel1 and
trim[2:0] into the analog top and takes ck200, a tap of the divider's Q output. The controller is
``rtl/mode_controller.sv``. Its netlist of the kit's sky130_fd_sc_hd cells,
``spice/mode_controller.spice``, is made by ``make controller-spice`` (Yosys at tt) and takes a
buf_16 as the mon pin driver.

Serial interface
----------------

You write one 5-bit word, mode[1:0] then trim[2:0], most significant bit first. sdi is sampled on
the rising edge of sclk, and the rising edge of sle applies the whole word at once, so no sclk
edge is needed after sle. The shift register alone changes while you shift, so the IP keeps its
mode until sle rises. sclk runs at up to 50 MHz (20 ns period), the rate at which the stock
flow times the controller. Keep sle low while you shift, raise it at least 10 ns (half an sclk
period) after the last rising sclk edge, and move sclk again only after sle has fallen. The
testbenches set sdi 10 ns ahead of each rising sclk edge and raise sle 10 ns after the fifth one.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 4:3
     - mode
     - 00 (after release)
     - 00 normal, 01 channel-0 through, 10 channel-1 through, 11 both off
   * - 2:0
     - trim
     - 011
     - Filter capacitor code of both channels (see Trim)

While rst_n is low, every output is held in the reset row of the mode table, whatever the
register holds. Releasing rst_n enters normal mode at code 3 without a write. A write after
release changes the mode or the code.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - run
     - force_set
     - force_clear
     - bias_en
     - sel0
     - sel1
   * - normal
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
   * - channel-0 through
     - 0
     - 1
     - 0
     - 1
     - 1
     - 0
   * - channel-1 through
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
   * - both off
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
   * - reset
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0

The controller's lines come from flip-flops clocked by sle, so a mode change never glitches a
force or run. The two forces pass through an interlock of two NOR gates, so a change that moves
both (between the through modes, between channel-0 through and both off, or rst_n asserted in
channel-0 through) is break-before-make: the force that is on falls before the other rises. The
forces are asynchronous and dominate the clock, so entering a held mode takes effect at once. Leaving one, the force is released while the clock is stopped, and
the limiter's run synchroniser starts the clock on the third rising clk_in edge after run, so
channel 0 is the first to turn on. Reset holds the divider cleared (Q low, channel 1 passing)
with the clock stopped, and its release is the same ordered exit.

In channel-0 through, channel 0 passes the input to its outputs and to test_out and channel 1's
dump pair holds its output at zero, and the other way round in channel-1 through. Both off turns
every bias mirror off. The clock limiter's self-biased input inverter still draws current while
a clock is applied.

Monitor pin
-----------

mon is ck200 divided by 64, retimed on ck200 by a flip-flop beside its pin driver. It rises on the
33rd rising ck200 edge after reset release and toggles every 32 ck200 periods after that. Its
rising edge marks a rising edge of ck200, on which channel 0 turns on, so you read the chop
parity from it against your converter clock. The delay from the clk_in rise that clocks it to
mon's rise, with 2 pF on mon, is:

.. list-table::
   :header-rows: 1

   * - Clock at clk_in
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0.3 Vpp sine
     - 2.14 ns
     - 3.09 ns
     - 2.77 ns
     - 1.73 ns
   * - Rail-to-rail square, 50 ps edges
     - 2.10 ns
     - 2.85 ns
     - 2.66 ns
     - 1.77 ns

These come from the mon bench of the sign-off run of 2026-12-20 in a clean clone of commit
cdee699 (extracted mixers, other cells schematic, 50 ps step), with the controller simulated from
the kit cells' schematic netlists. Those carry none of the cells' own layout parasitics, which
lengthen the delay. The spread over the corners and both clocks is 1.36 ns. The row mon_delay
holds it within 1.4 to 3.4 ns, a window narrower than the 2.5 ns clk_in period. At 27 C and
1.8 V, where the tester reads the parity, the window from 3.4 to 1.4 ns ahead of mon's rise holds
exactly one rising clk_in edge, the one that made it. With the cells' layout parasitics the delay
at ss_cold reaches the window's end, so the window fails there.

Sampling
--------

A converter sample of channel c is taken a fixed delay after channel c's commutation, the
crossing at which its lo_p rises through its lo_n. Channel 1 commutes half a clock period
(2.5 ns) after channel 0. The delay is 0.5 ns, chosen by ``make sample-delay`` at tt for the
highest normal-mode gain at 59.375 MHz. The normal-mode gain moves from -3.6 to -10.6 dB over the
period with the delay (``make sample-delay``, nominal tt run of the first cut of 2026-12-19,
schematic, not rerun since), because the filter
passes part of the 200 MHz product. Use the same delay at every corner.

Trim
----

trim[2:0] scales the filter capacitors of both channels from 0.75 to 1.33 of nominal in steps of
1/12 of nominal. Code 3 is nominal and is the reset value. The tester sets the code per part at
27 C and 1.8 V: it holds each channel in through mode, reads the -3 dB bandwidth at test_out,
and picks the code whose bandwidth, averaged over both channels, lies nearest 110 MHz. Every
testbench whose figure depends on the filter (split, frontend, hd3, bandwidth, noise) makes the
same search at 27 C and 1.8 V with its corner's process and its own mismatch before it measures
at the corner's temperature and supply.

Electrical characteristics
--------------------------

Each figure is judged at the four corners of the operating conditions, tt (1.80 V, 27 C), ss_cold
(1.71 V, 0 C), ss_hot (1.71 V, 100 C) and ff_cold (1.89 V, 0 C). The mixers are simulated from
their extraction in every bench that includes them, the filter blocks' own benches are
schematic, and the model rows compare the model with the transistors. ``doc/results.rst`` has
every row.

.. image:: plots/through.png

Channel 0's through response at the four corners, at the reset code and after the trim search
(through and bandwidth benches of the sign-off run of 2026-12-22 in a clean clone of commit
3f3551d, ``.ci/run``, extracted mixers; ``make plots``).

.. image:: plots/spectrum.png

The interleaved 400 MS/s record of a 59.375 MHz tone at 400 mVpp at tt, first mismatch sample,
uncalibrated (frontend bench of the same run, extracted mixers).

.. image:: plots/lo_lines.png

The lo lines at the mixer switch gates at tt and ss_cold with a 0.3 Vpp sine clock (clock bench of the same run,
first mismatch sample, extracted mixers).

.. electrical table: generated by make results (scripts/results.py)

Sign-off run of 2026-12-21 in a clean clone of commit 28a90e0 (.ci/run, make check). A range spans the fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - View
   * - Upper-band fold
     - >= -6 and <= -2
     - dB
     - -4.163
     - -4.248
     - -4.1
     - -4.281
     - extracted mixers
   * - Image at 140.625 MHz, uncalibrated
     - <= -34
     - dBc
     - -58.48 to -46.28
     - -61.96 to -45.14
     - -65.08 to -46.46
     - -58.05 to -44.79
     - extracted mixers
   * - HD3, channel 0 through
     - <= -45
     - dBc
     - -57.96
     - -57.84
     - -55.88
     - -58.65
     - extracted mixers
   * - HD3, channel 1 through
     - <= -45
     - dBc
     - -57.97
     - -57.84
     - -55.88
     - -58.65
     - extracted mixers
   * - Bandwidth, channel 0
     - >= 85 and <= 140
     - MHz
     - 113.6
     - 109.2
     - 106.6
     - 115.7
     - extracted mixers
   * - Bandwidth, channel 1
     - >= 85 and <= 140
     - MHz
     - 113.5
     - 109.1
     - 106.6
     - 115.6
     - extracted mixers
   * - Duty at the switch gates
     - >= 49.5 and <= 50.5
     - %
     - 49.98 to 50.02
     - 49.96 to 50.04
     - 49.98 to 50.03
     - 49.99 to 50.01
     - extracted mixers
   * - Complementary skew
     - <= 10
     - ps
     - 1.601 to 3.166
     - 0.3192 to 1.613
     - 5.516 to 7.227
     - 0.4643 to 1.517
     - extracted mixers
   * - Dynamic range, estimate for clocked use
     - >= 56
     - dB
     - 59.87
     - 60.11
     - 57.64
     - 60.93
     - extracted mixers
   * - Supply current
     - <= 20
     - mA
     - 16.29
     - 
     - 
     - 
     - extracted mixers, controller of kit cells
   * - Output common mode, lowest
     - >= 0.36
     - V
     - 0.559
     - 0.5027
     - 0.4799
     - 0.6494
     - extracted mixers
   * - Output common mode, highest
     - <= 0.67
     - V
     - 0.559
     - 0.5027
     - 0.4799
     - 0.6494
     - extracted mixers
   * - Peaking
     - <= 1.5
     - dB
     - 1.929e-15
     - 1.929e-15
     - 0
     - 1.929e-15
     - extracted mixers
   * - Start-up
     - <= 500
     - ns
     - 335.2
     - 390.2
     - 396.1
     - 296.3
     - extracted mixers
   * - clk_in to mon delay
     - >= 1.4 and <= 3.4
     - ns
     - 2.154
     - 3.117
     - 2.808
     - 1.743
     - extracted mixers, controller of kit cells
   * - Through gain, channel 0
     - >= -2 and <= 2
     - dB
     - -0.6402
     - -0.6084
     - -0.9299
     - -0.8899
     - extracted mixers, controller of kit cells
   * - Through gain, channel 1
     - >= -2 and <= 2
     - dB
     - -0.6421
     - -0.6098
     - -0.9317
     - -0.8927
     - extracted mixers, controller of kit cells
   * - Supply current, both off
     - <= 1
     - mA
     - 0.5332
     - 0.4214
     - 0.4768
     - 0.6807
     - extracted mixers, controller of kit cells
   * - Model image minus transistor image
     - >= -3 and <= 3
     - dB
     - -2.933 to 0.02971
     - 
     - 
     - 
     - model against extracted mixers
   * - Image after the 31-tap FIR, 10 to 190 MHz (model)
     - <= -55 (stretch)
     - dBc
     - -98.97 to -72.12
     - 
     - 
     - 
     - model against extracted mixers

.. end of electrical table

Tester's procedure
------------------

Every part is characterised at 27 C and 1.8 V, and its alias-correction FIR is computed from its
own tone-pair measurements.

1. Release rst_n, write channel-0 through at code 3 and read the through gain and the -3 dB
   bandwidth at test_out. Repeat in channel-1 through.
2. Repeat for every code, and write the code whose bandwidth, averaged over both channels, lies
   nearest 110 MHz, in normal mode.
3. Read the chop parity from mon against the converter clock. Confirm it with the sign of the
   fold of an upper-band tone, which is opposite in the two channels.
4. For every frequency f of the grid (10 to 90 MHz in 2.5 MHz steps, without 50 MHz), apply a
   full-scale tone at f and record both channels, then a tone at 200 MHz minus f and record both
   channels again. Write each channel's phasor at f into the record file.
5. Run the script and load its 31 taps into the converter's DSP::

       python3 -m calibration.fir RECORDS --out FIR_FILE

The script sets H1 at each alias frequency to minus the ratio of the two channels' alias
phasors, so uncalibrated means H1 = 1, and fits the 31 taps to it in the least-squares sense,
leaving out points within 0.5 MHz of 50, 100 and 150 MHz. The FIR runs at 400 MS/s on channel 1's
samples, placed in their own slots of the stream with zeros in channel 0's, and its output is
added to channel 0's samples, as in the pulseless digitizer's correction (section II.B). Channel
0 is delayed by 15 samples of the stream to match. It
stops with a message that names the file and line on a missing or garbled record.
``doc/calibration.rst`` gives the record format and the script's known-answer tests.

Model
-----

The real-number model (``model/``, ``doc/model.rst``) describes each channel as a chopping
window with its own delay, duty and edge time, a gain with a cubic term, two fitted filter
sections and the buffer pole, an off-phase leakage and an offset. It runs in Verilator on a fixed
step of 5 ns/128. The model bench draws every parameter from transistor runs of the whole front
end at the same corner and mismatch seed as its own frontend run, fits the filter at the two trim
codes around the searched one whose bits read the same in either order, and moves the fit to the
searched code by the designed trim capacitors, so a slip in the order of the trim bits shows as a
model figure far from the transistors'. Records too long for the sign-off run on the model:

.. code-block:: text

   make model-run                  # the model bench at tt, four seeds
   make model-hd3 model-image      # HD3 against level, image from 10 to 190 MHz

.. image:: plots/model_image.png

.. image:: plots/model_spectrum.png

.. image:: plots/model_hd3.png

The three plots come from seed 3 of the model bench run at commit 7ad6c91, the first results
table of ``doc/model.rst`` (model, before the level loop), where the uncalibrated image of that seed is -39.3 dBc worst from 10 to 190 MHz and the calibrated one
-100.8 dBc. The spectrum is the interleaved record of a 60 MHz tone.

Blocks
------

The block figures below come from the block benches of the sign-off run of 2026-12-20 in a clean
clone of commit 88e1c40 (schematic filter cells).

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
   * - bias
     - nMOS diode on ibias (unit W=10, L=0.5 per 50 uA) and a pMOS reference branch for the
       filters and buffer. The mixer tails take a separate reference, an nMOS gate-source drop
       over a 16.8 kohm res_high_po, so the mixer load drop holds at 0.44 V over the poly corner
       and temperature. bias_en low pulls every gate line to its rail
   * - clock_limiter
     - 0.5 pF coupling into an inverter self-biased by 20 kohm, three squaring inverters, a
       two-flop synchroniser of run cleared while run is low, and a latch-based clock gate
   * - divider
     - Static master-slave divide-by-two in clocked CMOS latches with asynchronous set and clear;
       Q and QB chains tied by cross-coupled inverters; one lo driver per phase swinging from a
       raised low rail (about 0.9 V) to vdd, so the lines cross near 1.3 V or above
   * - mixers
     - Two 0/1 Gilbert samplers: nfet_01v8_lvt pairs (W=200, L=0.25) with split tails, each tail
       sink degenerated by 130 ohm, res_high_po degeneration between the sources, lvt cascode
       switches (W=36) into 608 ohm loads, crossed dump pairs (W=18) that hold the differential
       output at zero in the off half-period. Drawn as one common-centroid cell (see Layout)
   * - biquad_n
     - Sallen-Key section on nfet_01v8_lvt followers for the Butterworth pair's Q of 0.54, trimmed
       MIM capacitors. Each follower reaches its output through the level network: a 5 kohm
       shift resistor under a 15 pF bypass, a fixed 120 uA sink and a lift source that the level
       loop sets. The section's Q, read at the follower's source where its feedback closes, is
       0.538 at tt and the reset code (biquad_n_ac bench of make crossings, run of 2026-12-21 at
       commit 8918662, schematic)
   * - level_loop
     - Senses the mean common mode of both channels' biquad_p outputs, compares it with 0.29 vdd
       plus a replica of biquad_p's shunt device, and sets the lift current of every biquad_n
       follower through one gate line (design note *Level loop*)
   * - biquad_p
     - Sallen-Key section around a super source follower (pfet_01v8_lvt in its own well) for the
       pair's Q of 1.31. Its Q in place is 1.21 at tt and the reset code, where the follower's
       output resistance takes part of the peaking, and the filter chain still meets the
       bandwidth and peaking rows. The follower's local loop has 41.6 to 45.7 dB of gain and a
       phase margin of 50.6 degrees or more at every corner and code (biquad_p_ac bench)
   * - output_buffer
     - nfet_01v8_lvt follower per side (W=96), 1 mA sink
   * - test_mux
     - Transmission gates from out0_p and out1_p to test_out, with matching off gates on the n
       outputs

Levels and headroom
-------------------

The mixer tails carry a threshold over a poly resistor, so the drop across the mixer loads holds
at 0.44 V at every corner and the mixer outputs sit 0.44 V below vdd. The level loop (design
note *Level loop*) then sets the chain's level. It holds the mean common mode of the biquad_p
outputs at 0.29 vdd plus a replica of biquad_p's shunt device, which keeps biquad_p's follower
out of triode at the trough of a full-scale tone, and it does so by moving biquad_n's output
through a 5 kohm shift resistor in each follower. The table gives the channel output common mode
in through mode at the reset code (through bench), and the biquad_p output, the shift from
biquad_n's follower source to its output and the loop's integrator (level_loop_ac bench), at all
thirteen corners of ``make crossings`` (run of 2026-12-21 at commit 8918662, extracted mixers in
the through bench, schematic in level_loop_ac). The planned window for the output is 0.36 to
0.67 V (rows output_level_low and output_level_high). Conditions give process, supply,
temperature and passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Output common mode (V)
     - biquad_p output (V)
     - Shift at biquad_n (V)
     - Loop integrator (V)
   * - tt
     - 1.80 V, 27 C
     - 0.559
     - 1.277
     - +0.045
     - 0.974
   * - ss_cold
     - ss, 1.71 V, 0 C, high
     - 0.503
     - 1.294
     - -0.002
     - 1.044
   * - ss_hot
     - ss, 1.71 V, 100 C, high
     - 0.480
     - 1.239
     - -0.050
     - 1.053
   * - ff_cold
     - ff, 1.89 V, 0 C, low
     - 0.649
     - 1.288
     - +0.142
     - 0.885
   * - ss_cold_hv
     - ss, 1.89 V, 0 C, high
     - 0.568
     - 1.359
     - +0.101
     - 1.009
   * - ff_hot_lv
     - ff, 1.71 V, 100 C, low
     - 0.560
     - 1.173
     - -0.020
     - 0.935
   * - ff_cold_rc_high
     - ff, 1.89 V, 0 C, high
     - 0.648
     - 1.286
     - +0.144
     - 0.966
   * - ss_hot_rc_low
     - ss, 1.71 V, 100 C, low
     - 0.482
     - 1.241
     - -0.051
     - 0.977
   * - ss_cold_rc_low
     - ss, 1.71 V, 0 C, low
     - 0.505
     - 1.296
     - -0.003
     - 0.973
   * - sf_hot
     - sf, 1.71 V, 100 C, high
     - 0.514
     - 1.158
     - +0.181
     - 0.903
   * - sf_cold
     - sf, 1.89 V, 0 C, low
     - 0.606
     - 1.279
     - +0.337
     - 0.765
   * - fs_hot
     - fs, 1.71 V, 100 C, high
     - 0.504
     - 1.254
     - -0.274
     - 1.172
   * - fs_cold
     - fs, 1.89 V, 0 C, low
     - 0.593
     - 1.372
     - -0.119
     - 1.053

The shift stands near the middle of its range at tt, about +0.6 V with the lifts off and
beyond -0.27 V with the lifts on. sf_cold uses the most downward shift (+0.34 V, the lifts at
29 uA) and fs_hot the most upward (-0.27 V, the lifts at 166 uA).

Every signal-path MOSFET keeps at least 0.072 V of Vds - Vdsat at the full-scale peaks in
through mode, at 1.05 and 1.20 V of input common mode, at the four locked corners (row headroom,
worst at ss_cold, same run). At three crossings the mixers' own devices fall short, 0.009 V at
sf_hot and 0.019 V at ff_hot_lv on the on switches at 1.20 V input common mode and 0.025 V at
fs_cold on the tail sinks at 1.05 V (see Known limitations).

Supply rejection
----------------

The supply reaches the differential output only through mismatch, because every path from vdd
is common to both sides. The table gives the largest gain from vdd to the channel's differential
output from 100 kHz to 100 MHz in through mode, the worse of the two channels, over four mismatch
samples at each corner (supply_rejection bench, same run, extracted mixers). With the test pin
open (sel0 and sel1 low) it is the project's row supply_rejection, at most -40 dB. With the pin
connected, test_out's 2 pF load hangs on the p output alone, so the two sides no longer match
and the rejection falls to about -26 to -32 dB near 50 to 100 MHz. The output common mode follows
vdd at -0.7 to -1.6 dB above a few MHz, where the followers' drains and the mixer loads pass the
supply to every node of the chain, and at about -9 dB at 100 kHz, where the level loop holds it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin open, worst of 4 samples (dB)
     - Pin connected, worst of 4 (dB)
     - Common mode, worst of 4 (dB)
   * - tt
     - -44.6
     - -29.2
     - -1.05
   * - ss_cold
     - -46.5
     - -31.3
     - -1.63
   * - ss_hot
     - -45.9
     - -30.3
     - -1.33
   * - ff_cold
     - -44.1
     - -27.6
     - -0.76
   * - ss_cold_hv
     - -44.9
     - -31.2
     - -1.34
   * - ff_hot_lv
     - -44.6
     - -26.7
     - -0.70
   * - ff_cold_rc_high
     - -44.6
     - -31.9
     - -1.23
   * - ss_hot_rc_low
     - -45.0
     - -25.8
     - -0.82
   * - ss_cold_rc_low
     - -45.5
     - -27.1
     - -1.12
   * - sf_hot
     - -45.5
     - -30.3
     - -1.24
   * - sf_cold
     - -44.5
     - -27.0
     - -0.78
   * - fs_hot
     - -44.9
     - -30.9
     - -1.29
   * - fs_cold
     - -44.0
     - -27.3
     - -0.74

Noise
-----

Noise is computed with .noise in through mode, because ngspice has no periodic noise analysis,
so the figures are an estimate for clocked use. The table gives each block's share of channel 0's
output noise power from 100 kHz to 120 MHz at ss_hot, the locked corner with the least dynamic
range, from the noise bench of ``make crossings`` (run of 2026-12-21 at commit 8918662,
extracted mixers). The total is 176 uVrms in 100 MHz and the dynamic range is 57.6 dB. The level
network's share comes from each side's own lift, sink and shift resistor under the 2.1 MHz
bypass pole. The loop cell's own noise reaches both sides in common mode and cancels.

.. list-table::
   :header-rows: 1

   * - Block
     - Share
   * - biquad_p followers, sinks, sources and shunt devices
     - 33.6%
   * - biquad_p resistors (Sallen-Key and sink degeneration)
     - 26.0%
   * - Mixer degeneration, tail and load resistors
     - 10.3%
   * - biquad_n resistors (Sallen-Key)
     - 8.3%
   * - biquad_n level network (shift resistors, sinks and lifts)
     - 6.8%
   * - Mixer tail sinks
     - 5.6%
   * - Output buffer
     - 4.0%
   * - biquad_n followers and sinks
     - 3.5%
   * - Mixer pair and switches
     - 1.4%
   * - 50 ohm source
     - 0.4%
   * - Bias
     - 0.1%
   * - Level loop cell
     - 0.0%
   * - Other
     - 0.0%

Layout
------

``layout/mixers.tcl`` draws both mixers as one cell of 120 by 149 um from the kit's device
generators. The four input transistors, each split in halves, form a cross-quad of the two
channels. The switches and dump devices alternate by channel, with the right half a mirror of
the left, so the lo lines of the two channels run as mirror images. The degeneration, tail and
load resistors are generic res_high_po 12 um wide, placed between dummy resistors. The cell is
clean in KLayout's DRC deck and Magic's full rules and matches its schematic in netgen
(``signoff run signoff/mixers.toml``). Its capacitance-only extraction replaces the schematic in
every bench. Its extraction in the sign-off run of 2026-12-20 in a clean clone of commit 88e1c40 (``.ci/run``, ``make check``) holds 702 fF of wiring capacitance,
coupling included: 17 to 25 fF on each lo line, 31 to 35 fF on each mixer output and 67 to
83 fF on each pair drain and source.

.. image:: plots/mixers_layout.png

The level loop and biquad_n's level networks are not drawn. Their MIM capacitors set most of
their area: four 15 pF bypass capacitors of 86.45 um square, one across each shift resistor,
about 0.030 mm2, and the integrator's 3.5 pF. Each channel's two sides must be drawn as a
matched pair (shift resistors, sinks and lifts), because their mismatch is what reaches the
differential output.

Mismatch
--------

The long fixed-seed mismatch set (``make mismatch``, run of 2026-12-20 at commit f563a79,
extracted mixers, doc/mismatch.rst) gives, over 30 seeds each:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Worst
     - Limit
   * - Image at 140.625 MHz, uncalibrated
     - ss_hot
     - -54.0 dBc
     - 10.2 dB
     - -39.7 dBc (seed 8)
     - -34 dBc
   * - Image at 140.625 MHz, uncalibrated
     - ff_cold
     - -53.1 dBc
     - 7.1 dB
     - -41.9 dBc (seed 8)
     - -34 dBc
   * - Divider duty at the switch gates
     - ss_cold
     - 49.99%
     - 0.039
     - 49.91% (seed 27)
     - 49.5 to 50.5%
   * - Complementary skew at the switch gates
     - ss_cold
     - 1.35 ps
     - 0.74 ps
     - 2.91 ps (seed 17)
     - 10 ps

The mean and sigma of the image are taken over the figures in dB. The image's power averaged
over the 30 seeds is -47.2 dBc at ss_hot and -48.6 dBc at ff_cold.

Results
-------

The results of the last sign-off run, corner by corner, are in ``doc/results.rst``. The design
failures met on the way are in ``doc/failures.rst``, and the review of the plan in
``doc/design_review.rst``.

Known limitations
-----------------

Each figure below names its run.

- The largest terminal voltage of any MOSFET reaches 2.025 V at ff_cold against the 1.95 V to
  which the kit's 1.8 V models are valid (rows terminal_voltage_normal, _through0, _through1 and
  _off, all four at ff_cold, in the sign-off run of 2026-12-21 in a clean clone of commit 28a90e0,
  schematic clock path, extracted mixers). The rows are met at tt (1.929 V), ss_cold (1.851 V)
  and ss_hot (1.833 V). At the four cold crossings of ``scripts/crossings.toml`` (ss_cold_hv,
  fs_cold, sf_cold, ff_cold_rc_high) all four stress benches read 2.025 to 2.037 V, on the lo
  driver boost devices xkq_p1 and xkqb_p1, and stress_normal reads 1.833 to 1.851 V at the other
  five (``signoff sim`` at commit 28a90e0, schematic clock path, extracted mixers). Every modes
  row is met at all nine crossings (signoff sim at the same commit). The devices nearest the limit are all in the
  divider: the slave keepers xska_p2, xskb_p2, xska_n2 and xskb_n2 (2.025 V), where q and qb take
  about 0.11 V past a rail on the falling ck edge in normal mode, and the lo driver boost devices
  xkq_p1 and xkqb_p1 (2.023 V). The limiter stays within 1.94 V, the controller's lines within
  1.91 V, and no device in the mixers, filters, buffers, bias, level loop or test mux goes over
  1.95 V. The forces are break-before-make at every change and at reset, and the changes between
  the two through modes put no more across a device than normal mode does.
- The model's image agrees with the transistors' within 3 dB on the four seeds of row
  model_image, but the model's own error is about -67 dBc (by hand, the difference of the two
  images of the seed below), so a seed whose transistor image lies near -65 dBc can read far off
  in dB. On the draws of an earlier netlist (commit ddbdf87, model
  bench at tt) one seed read -11.5 dB, with the transistors at -64.6 dBc and the model at
  -76.1 dBc (``doc/failures.rst``, model image 20 dB off with the level network).
- Row headroom misses at three crossings of ``make crossings`` (run of 2026-12-21 at commit
  8918662, extracted mixers), all in the drawn mixers: 0.009 V at sf_hot and 0.019 V at
  ff_hot_lv on the on switches at 1.20 V input common mode, and 0.025 V at fs_cold on the tail
  sinks at 1.05 V, against 0.05 V. At the four locked corners it is 0.072 V or more. Every other
  row holds at every crossing of that run (doc/corners.rst).
- The dynamic range is 57.3 dB at fs_hot, a crossing, against the 57.5 dB that the noise budget
  keeps at the locked corners (57.6 dB at ss_hot); row dynamic_range (56 dB) holds (``make
  crossings``, run of 2026-12-21 at commit 8918662, extracted mixers).
- After both off, the level loop restarts from an empty integrator, so the output level takes
  longer to settle than after the supply ramp. That time has not been measured.
- Mismatch of the level network gives a differential offset at biquad_n's output of about 4 mV
  sigma, estimated by hand; no bench measures the channels' output offset.
- The lo pull-downs, their clamps and the low-rail devices sit in a p-well tied to the low rail,
  which needs a deep n-well when the divider is drawn.
- Noise in normal (clocked) mode is an estimate from .noise in through mode.
- The controller runs on transistors in the supply, modes and mon benches. The other
  benches drive its lines from kit inverters, because its cells cost more simulation time than the
  analog front end.
- The model is compared with the transistors at tt only, on four seeds, and the calibration has
  been run on synthetic records and on the model, not on transistor records of tone pairs.
- The controller's SPICE netlist comes from Yosys at tt with a buf_16 at mon. The stock flow
  synthesises the same RTL again and times its own routed netlist, in which a dfrtp_4 drives mon
  through a buf_12 (flow bench of the sign-off run of 88e1c40).
