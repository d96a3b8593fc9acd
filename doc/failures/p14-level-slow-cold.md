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
120 units. At sf_cold the level error is now 84.8 mV, with guard margin 27.1 ps and
up-step dead time 8.8 to 67.1 ps (`signoff sim crossed.toml switching --corner sf_cold`,
drawn core). The crossing is kept as a row of signoff/crossed.toml.
