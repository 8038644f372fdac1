9. Noise estimate
-----------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked modulator is an estimate from .noise
on the open loop. It is not a row of the specification. The bench
benches/noise.sp holds the signal path as in khalba: the bias, the driver,
the DAC held at d = 1, the Cc array at the trim code nearest C0 (searched in
the deck as in the modulator bench), the resonator with its 1 pF pads, the
sense stage, and the comparator held in precharge as its load. One
differential source feeds the inputs through 1 kohm a leg. The .noise
analysis runs from that source to the differential sense output over the
channel, fc +/- 31.25 kHz in 501 points.

ngspice's own band totals come out nan on a band this narrow, because its
power-law step between points overflows. The deck therefore writes every
device's noise spectrum, and scripts/noise.py integrates them, groups the
devices by their instance in the deck, and checks that the groups add up to
the total. The bench fails if the first of the driver's input resistors
(res_high_po) makes no noise.

The noise at the sense output is referred to the input in two ways. The
first divides it by the gain at fc, measured by an AC run. The second refers
it frequency by frequency, as .noise does. The second is the estimate that
applies to the closed loop. Noise at the sense output reaches the comparator
as the quantisation error does, so the loop shapes it in the same way, and
its input-referred part grows towards the channel edges where the
resonator's gain falls. For noise that enters ahead of the resonator, such
as the driver's, the first counts only the part inside the resonator's
peak.

The figures below are from one run of ``signoff sim signoff/khalba.toml
noise --corner tt``, the command of ``make noise``, with the driver, the sense
amplifier and the Cc array as extracted layout (capacitance only) and the
other blocks as schematic. The bench was not run at ss_cold or ff_hot.
Full scale is measured in the deck as in the modulator bench, and dBFS is
referred to a full-scale sine.

================================================  ===========
Figure                                            tt
================================================  ===========
Trim code chosen in the deck                      7
Full scale (V peak differential)                  0.502
Gain, input to sense output at fc (V/V)           6.28
Output noise over the channel (uV rms)            171
Input noise through the gain at fc (uV rms)       27.3
Input noise through the gain at fc (dBFS)         -82.3
Input noise, frequency by frequency (uV rms)      106
Input noise, frequency by frequency (dBFS)        -70.5
Input resistor segment, at the output (uV rms)    9.83
================================================  ===========

The shares of the noise power by block are listed below, at the output
and referred to the input frequency by frequency. The share at the output is
also the share of the input noise through the gain at fc.

====================  ============  ============  =============
Group                 Instances     Output        Per frequency
====================  ============  ============  =============
Sense stage           xsense        59.4%         72.9%
DAC, held             xdac          21.8%         14.5%
Bias                  xbias         11.0%         7.3%
Driver                xdriver       7.4%          4.9%
Bridge and resonator  xbridge, Rm   0.31%         0.25%
Source resistors      rinp, rinn    0.03%         0.02%
Comparator            xcomparator   below 0.01%   below 0.01%
====================  ============  ============  =============

A -6 dBFS tone at the 45 dB SQNR limit leaves the in-band quantisation noise
at -51 dBFS. The frequency-by-frequency estimate is 19.5 dB below that and
would lower the SNR at the limit by about 0.05 dB. The estimate through the
gain at fc is a further 12 dB lower, because it refers the sense stage's
noise at the channel edges through the gain at the peak.

The estimate leaves out what the open loop cannot show. The DAC is held, so
the bitstream's switching of its current noise, which moves the DAC's 1/f
noise into the channel, is not included. The comparator is a load in
precharge, so the noise of its decision is not included either, and neither
are clock jitter and the folding of wide-band noise by the sampling. The
sense stage and the DAC carry most of the estimate, so those are the blocks
to look at first should a transient noise run or a measured part show more.
