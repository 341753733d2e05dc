Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix that went in.
All of them were found on the schematic, in block-level ngspice runs made while designing. Those runs
are not part of CI, and the figures quoted here are theirs.

CSA: positive loop through the filtered VCOM
--------------------------------------------
The first loop run gave a phase margin of 446 degrees, with the phase crossing +180 degrees at
3.5 kHz. A few femtofarads from CSA_OUT (MP2's junctions to its well and MP3's gate) coupled
onto the 8 pF filtered VCOM node. That node was both the OTA's non-inverting input and the source
and well of MP3, so a positive loop of gain about 3 appeared between 10 and 60 kHz. The filtered
node now drives only the non-inverting input, and MP3's source and the shared MP2/MP3 well sit on
the unfiltered VCOM. No DC current flows in the filter, so IN still rests at MP3's source.

CSA: open-loop gain of 75 dB
----------------------------
NMOS cascodes of 0.5 um length limited the output resistance. The cascodes went to 1 um and the
folding sinks to 4 um, which gives 84.6 dB at tt.

CSA: folding sinks in triode at fast_hot
----------------------------------------
An rhigh resistor set the fold nodes, which fell to 0.31 V at the bcs hot corner, and the gain
dropped to 75 dB there. An rppd resistor, with its narrower corners, keeps the fold nodes at 0.41 V
or more and the gain at 82.5 dB.

CSA: bias noise in the output branches
--------------------------------------
The reference diode of the bias block and the cascode bias leg added 71 e and 58 e to the ENC,
because their noise reached the output branches as current. The mirror gates now sit behind an RC
of 1 MOhm and 2 pF, and each cascode gate has 2 pF, which took the ENC estimate from 240 e to 222 e.

Bias: zero-current state of the cascode bias
--------------------------------------------
The diode stack that makes the cascode gate was first fed from the PMOS master, whose own sink it
cascodes, so zero current was a stable state. At slow_cold the outputs came up about 14 us late.
The stack now has its own plain mirror of IREF (1.2 uA more), and every output settles within 2.6 us
of the end of the supply ramp.

Self-test: charge at the falling edge
-------------------------------------
Switch channel charge gave -0.05 fC when a test line fell. Near VSS the PMOS halves of the
transmission gates do not conduct, so half-size NMOS dummies on the complementary gates now take
the charge back. A width of 0.54 um keeps it under 0.02 fC at every corner.

Self-test: return time against the time constant
------------------------------------------------
With a subthreshold return path, a time constant of at least 5 us and a return of 100 mV within
30 us cannot both hold, since the time constant is UT C / I and the slew is I / C. The time constant
was kept (5.5 to 6.9 us), so INJ is still 2.5 to 10 mV above V0 when the 30 us quiet window ends.
This matters only when a new sequence starts at once, because each rising step is taken from
wherever INJ sits.

Comparator: HIT high during the supply ramp
-------------------------------------------
At about 0.86 V of AVDD the first stage's output rose and the gain stage pulled its output low
against the weak pull-up, so HIT went high with DVDD present. A supply detector now enables the
gain stage's pull-down only above about 2 V of AVDD.

Comparator: HIT high without bias current
-----------------------------------------
With the bias current absent and SH_OUT above VTH, the first stage at leakage level still steered
its output high. A series NMOS gated by the bias-derived NMOS reference now cuts the pull-down
whenever the bias current is missing.

Comparator: slow release
------------------------
The gain-stage input device of 32 um2 loaded the first-stage output, giving 55 ns of delay and a
184 ns release. It was cut to 1 um by 2 um and the tail raised to 8 uA.

Shaper: loop bandwidth halved by a long load
--------------------------------------------
A 16 um long load mirror put a pole low enough to halve the shaper loop's bandwidth (7.3 MHz at
fast_hot) and double the comparator's delay. Loads of 6 um by 8 um are used in both.
