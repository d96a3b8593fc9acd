# PA pin droop from the tg10 gate

Transitions out of level 1 drooped the PA pin by 60 to 70% at tt even with no dead time.
The 1.0 V switch needs about 6000 um of lvt nfet at ss_cold, and its gate swinging 1.8 V
pulls the PA pin down through the channel and overlap capacitance while the 5 pF load
holds it. Taking l=0.15 instead of 0.35 for that nfet (8000 um, same on-resistance at
ss_cold, 43% less gate area) cut the droop to about 55%. The rest is the guard delay in
the note on the guard path; the droop budget of 33% is not met yet.
