Alias-correction calibration
============================

Each part gets its own alias-correction FIR, which removes the image that a channel mismatch
leaves at 200 MHz minus the input frequency. The FIR acts on channel 1 only. Its input is
channel 1's 200 MS/s samples placed in their own slots of the 400 MS/s grid, with zeros in
channel 0's slots, and its output is added to channel 0's samples in their slots. This is the
scheme of the pulseless MFP digitizer (Centurelli, Monsurro, Tommasino, Trifiletti, "A Novel
Parallel Digitizer With a Pulseless Mixing-Filtering-Processing Architecture and Its
Implementation in a SiGe HBT Technology at 40GS/s", IEEE Access, 2023, section II.B, equation 2).
The taps are spaced 2.5 ns, so a tap at an even offset from the middle one feeds channel 1's own
slots and a tap at an odd offset feeds channel 0's. Uncalibrated means a unit middle tap, which
returns the plain interleaved record.

The filter needs both kinds of taps. A tone at f and its partner at 200 MHz minus f fold onto
the same frequency in each channel, and each leaves its image where the other lies, so H1 must
take its own value at f and at 200 MHz minus f. A filter that fed only channel 1's own slots
would have one value for both. A commutation skew dt asks for two values that differ in phase by
2 pi x 200 MHz x dt, so such a filter would leave pi x 200 MHz x dt on one band, -50 dBc for 5 ps.

Tester procedure
----------------

You calibrate every part at 27 C and 1.8 V, with the sample delay of the datasheet.

1. Hold the clocks in channel-0 through mode (mode 01), then in channel-1 through mode (mode
   10), and measure each channel's through gain and -3 dB bandwidth at test_out.
2. Set the trim code whose bandwidth, averaged over both channels, lies nearest 110 MHz, as the
   datasheet's Trim section describes.
3. Select normal mode. For every frequency f of the grid, apply a full-scale tone at f and
   record both channels, then a tone at 200 MHz minus f and record both channels again. Each
   record is a coherent set of 200 MS/s samples of one channel. Channel 1's record starts at its
   first sample after channel 0's first sample, half a clock period later.
4. Take each channel's phasor at f from each record, as ``measure.spectra.phasor`` does, and
   write the record file described below.
5. Run the script, which prints its progress, the fit error and the predicted worst image::

       python3 -m calibration.fir RECORDS --out FIR_FILE

6. Load the taps from FIR_FILE into the converter's DSP, first tap first, and delay channel 0
   by 15 slots of the 400 MS/s grid (37.5 ns) to match the FIR's own delay.

The grid of the tests is 10 to 90 MHz in steps of 2.5 MHz without 50 MHz, 32 pairs, each record
80 samples per channel. A 31-tap fit needs at least 16 pairs. The fit leaves out points within
0.5 MHz of 50, 100 and 150 MHz, because a tone there or its third harmonic falls on its image.
Only the ratio between the two channels for one tone enters the fit, so the generator's
amplitude and phase need not be known.

Record file
-----------

The record file is plain text with one tone pair a line. Its first line that is not blank or a
comment (from ``#``) names the columns, in any order. Every column below must be present, and no
other. Each phasor is the complex peak amplitude at frequency_hz in one channel's own samples.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Contents
   * - frequency_hz
     - Hz
     - Tone-pair frequency f, between 0 and 100 MHz, each once
   * - direct0_re, direct0_im
     - V/V
     - Channel 0 at f, for the tone at f
   * - direct1_re, direct1_im
     - V/V
     - Channel 1 at f, for the tone at f
   * - alias0_re, alias0_im
     - V/V
     - Channel 0 at f, for the tone at 200 MHz minus f (nonzero)
   * - alias1_re, alias1_im
     - V/V
     - Channel 1 at f, for the tone at 200 MHz minus f (nonzero)

The script stops with a message naming the file and line on a missing file or column, a field
that is not a finite number, a frequency outside the range or repeated, a zero phasor, or fewer
pairs than the taps need. The FIR file holds a title line starting with ``#`` and one tap per
line.

The script turns channel 1's phasors back by pi f / 200 MHz to refer them to channel 0's
instants. H1 at f is then minus the ratio of the alias phasors of channel 0 and channel 1, and
H1 at 200 MHz minus f is the conjugate of the ratio of the direct phasors, because the image of
the tone at f carries channel 1 with the opposite sign on the 400 MS/s grid. The taps are the
real least-squares fit to both.

Known-answer tests
------------------

``python3 -m unittest tests.test_fir`` builds tone records from synthetic channels
(``tests/synthetic.py``) whose channel 1 has 2% more gain and chops and samples 5 ps late. For
such a pair the image of a tone at F is abs(1 - r) / abs(1 + r) with r = 1.02 exp(-j 2 pi F x
5 ps), about abs(g/2 + j pi F dt). The FIR is fitted on the grid above and judged on every
megahertz from 10 to 190 MHz except 100 MHz. The swapped pair has the same mismatch on channel 0
instead. The time-domain rows apply the taps to interleaved synthetic records and measure them
with ``measure.mixing.image_dbc``. The figures below are from the run of the 22 tests on this
machine, about 4 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Test
     - Requirement
     - Result
   * - Uncalibrated image, 10 to 190 MHz
     - Within 0.01 dB of the formula
     - -40.09 to -39.71 dBc
   * - Image after the 31-tap FIR, 10 to 190 MHz
     - At most -55 dBc
     - -71.3 dBc worst, at 190 MHz
   * - Swapped pair, rise of the image with the same FIR
     - 5.5 to 6.5 dB at every frequency
     - 5.99 to 6.04 dB, -33.7 dBc worst
   * - Matched pair
     - H1 = 1 within 1e-9, no image
     - Met
   * - Time domain at 21.875, 59.375, 140.625 and 178.125 MHz
     - Within 0.01 dB of the phasors uncalibrated and with perturbed taps, 0.1 dB calibrated
     - -40.08, -40.05, -39.88, -39.75 dBc uncalibrated, -93.0, -92.8, -101.3, -101.0 dBc
       calibrated
   * - Missing file, text in a number, missing column, short row, repeated frequency,
       non-finite value, frequency out of range, zero alias phasor, too few pairs
     - CalibrationError
     - Met

The tests cover synthetic channels only. No tone records of a transistor or model run have been
calibrated yet.
