# Switching bench too slow

The first switching bench of both cells took 222 s of analysis at tt against a 3 minute
target. The gear integration method with the KLU solver, set for every bench in the
sign-off configuration, and a 50 ps print step brought it to 82 s with the same figures
within 3 ps and 0.1 mV.
