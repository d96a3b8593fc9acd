# Trim waveform with a repeated time

In the CI run one ff_cold sample of the trim bench gave no skew: its 404 ns waveform
file had two rows with the same time at 243 ns. ngspice took a step below the 10 fs that
seven printed digits resolve there, and the reader rightly refuses time that does not
increase. The trim bench now prints ten digits.
