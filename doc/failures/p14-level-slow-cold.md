# 1.4 V level error at the slow-PMOS cold crossing

The p14 array held the 1.4 V level 100.02 mV below its rail at sf_cold (1.71 V, -20 C,
level rails scaled alike), against the 100 mV row, in the crossed-corner run of the
switching bench on the drawn core. Every transition into level 2 read 100.0 mV, with the
gate fully low and 24.6 mA in the array, so this was the array's on-resistance (4.1 ohm)
and not a timing effect. The same array read 60.6 mV at tt and 50 to 70 mV at the other
crossings.

p14 is the weakest switch per um. Its source sits at 1.33 V while its n-well is on vdrv,
so it has 0.38 V of back bias and only 1.33 V of gate drive, and the cold corner raises
its threshold further. Tying the well to v14 is not possible, because the PA pin rises
to v18 on level 3 and would forward-bias the drain junction.

The array was widened from 720 to 840 units (3600 to 4200 um), drawn as a seventh row of
120 units, and the p14 bank was refitted to keep the code step alike (see the note on the
code-step split). With the final switching path the 1.4 V level reads 84.8 mV at sf_cold,
with guard margin 18.9 ps (switching bench on the drawn core, crossed-corner
configuration). The wider array's gate slows the p14 make a little: 1->2 has 64.0 ps of
dead time at ss_hot against 56.1 ps before. The crossing is kept as a row of
signoff/crossed.toml on a short bench that holds level 2.
