# Static XOR swallowed the detector pulses

The first static CMOS XOR made every second pulse a runt because its internal input
inverters delayed one input path, and the filtered voltage came to about 40% of
vdrv*(drise+dfall)/T. It was replaced by a transmission-gate XOR with true and complement
inputs aligned, and a single long filter resistor was split into ten legs to take its
poly capacitance off the XOR output. The detector test now reads 12.6 mV against 13.0 mV
at lock at tt.
