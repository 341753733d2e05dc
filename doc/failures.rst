Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix that went in.
Most were found in ngspice runs made while designing, on block benches and on the channel's own
benches at one corner, and the figures quoted come from those runs unless an entry names a CI run
or another command.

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

Channel: false pulses during the supply ramp
--------------------------------------------
The first startup run counted four stray pulses. The AVDD ramp pumps about 3 pC into IN through
the detector's 1 pF, and the CSA output sat at its lower rail for some 100 us while MP2 returned
that charge at nanoamperes. The shaper turned the recovery into pulses, and the comparator counted
them as soon as its supply detector let it. The bias block now makes POR, a node lifted by the
ramp through 0.2 pF and drained by about 8 nA. While POR is high, an NMOS across Cf closes the
CSA loop, another bypasses the VCOM filter so that it settles with VCOM, and the comparator's
pull-down is cut. The comparator's inverter on POR trips near 0.8 V, well after the csa's
switches have opened near 1.8 V, so the settling of the chain never reaches HIT.

Comparator: HIT high below 1 V of AVDD
--------------------------------------
With DVDD up and AVDD near 0.7 V, the keeper on X1 lost to the AVDD-side inverter, whose output
rose with the supply and pulled the DVDD inverter halfway. X1 is now held at AVDD by a PMOS
driven from the supply detector (EN, taken to the rails by two inverters), and a long NMOS gated
by DVDD holds X2 low while the AVDD inverter is too weak to.

Channel: two counts for each event at fast_hot
----------------------------------------------
At fast_hot every 2 fC event gave two pulses of 0.34 and 0.37 us. When SH_OUT passed VTH, the
first-stage output of the comparator climbed to the tail and pushed XM2 into triode, and its
channel charge kicked VTH by 55 mV. VCOM sat at the top of the same resistor string, so it moved
by up to 100 mV. Even through the csa's 26 us filter that moved the OTA's reference by about
2 mV, and the 1 pF detector turned it into 2 fC, so the CSA output recovered in 0.4 us and the
shaper rang through the threshold again. Two wide diodes now clamp the first-stage output below
the tail, VCOM has its own branch with 4 pF, and the PMOS gate line of the bias block is
decoupled to AVDD. The chain then counts ten of ten at fast_hot with 0.55 us pulses.

Threshold window at fast_hot and tt
-----------------------------------
The window rows ask that, at every corner, the count threshold less three sigma of mismatch lies
above 5.5 times the noise at the comparator input, and the threshold plus three sigma below
0.3 fC. Thirty mismatch samples a corner give these means (sigma in brackets):

=========  ===================  ====================
Corner     Threshold (fC)       Threshold over noise
=========  ===================  ====================
tt         0.191 (0.010)        6.27 (0.31)
slow_cold  0.232 (0.012)        8.57 (0.43)
slow_hot   0.231 (0.011)        7.46 (0.33)
fast_hot   0.156 (0.008)        4.48 (0.21)
=========  ===================  ====================

The upper row holds everywhere (0.268 fC at slow_cold), the lower one fails at fast_hot (3.84) and
at tt (5.34).

Attempt 1 was the first cut above. Attempt 2 cut the folding sinks of the csa from W/L = 10 to 4
to lower their noise. The noise bench at fast_hot went from 201 e to 195 e, while the OTA's gain
fell from 82 dB to 74 dB, so the change was taken back.

No retune of VTH alone can close the window. The threshold moves by 1.48 from fast_hot to
slow_cold, because VTH - VREF_SH follows the rppd sheet and the charge gain follows Cf, and both
move the same way. Meeting 5.5 times 217 e at fast_hot needs a mean of 0.215 fC there, which puts
slow_cold at 0.318 fC, above the 0.3 fC limit. Two changes remain: VTH - VREF_SH from a bandgap
over a ratio of rppd, so that only Cf moves the threshold, and more current in the csa's input pair
(about 0.85 times the series noise for 50 uA a side). Either alone falls short by the arithmetic
above, so both are expected to be needed. The figures come from the sign-off run of this revision
(schematic, `signoff run signoff/channel.toml`).

Attempt 3 changed the design rather than the trim. VTH - VREF_SH now comes from a bandgap over a
ratio of rppd (V_BG R_TH / R_SET), so only the chain moves the threshold. The csa's folding sinks
got source degeneration and the input pair a shorter, wider gate, which took the ENC at tt from
189 e to 153 e. The comparator's and shaper's input pairs grew to 200 and 300 um2. R_TH was then
set for about 0.23 fC at tt. The clean-clone CI run of this revision, with the extracted csa,
measured 0.230 fC (sigma 0.0039 fC) and a threshold over noise of 9.51 (sigma 0.14) at tt over 30
samples, and 0.254 fC (sigma 0.0042 fC) at slow_cold over the 16 samples it completed before it
was stopped. A separate run of all 30 samples at slow_cold (``signoff sim signoff/channel.toml threshold
--corner slow_cold``, extracted csa) gave a mean plus 3 sigma of 0.267 fC, sigma 0.0046 fC, and
11.02 times the noise, with every sample's operating point converged. A run of eight samples at fast_hot (``signoff sim signoff/channel.toml threshold
--corner fast_hot --samples 8``, extracted csa) gave 0.210 fC, sigma 0.0034 fC, and 7.32 times the
noise at mean less 3 sigma, and the nominal die at the fast_hot_low crossing gave 0.209 fC and 7.6.
Both window rows are met with a wide margin wherever they were run. slow_hot with mismatch was not
run.

Shaper loop bench: no plain return ratio on the real references
---------------------------------------------------------------
Once ``shaper_loop`` took VREF_SH from the bias block, the loop opened at the amplifier's
inverting input gave a phase of +252 degrees at the crossing. VREF_SH comes from an rppd string of
about 250 kOhm and picks up SH_OUT through the input capacitance of the comparator and of the
amplifier itself (about 0.34 pF). With the main loop open, that path closes a positive loop on the
amplifier's non-inverting input whose gain is about 40 from 20 Hz to 300 kHz, and tens of pF on
VREF_SH do not reach below 20 kHz. The closed circuit is stable, because the main loop is far
stronger. The bench now opens the loop at the amplifier's output, where both loops pass. With an
ideal VREF_SH both break points give 73.5 degrees at tt, and with the real one 80.0 degrees
(schematic, ``signoff sim signoff/channel.toml shaper_loop --corner tt``).

CSA: positive loop through VCOM at slow_cold
--------------------------------------------
On the extracted csa the loop phase wrapped by +360 degrees near 1.8 kHz at slow_cold, so
``csa_loop`` printed no margin. The schematic showed the same loop as gain peaking, 89.7 dB near
1 kHz against 86 dB at DC, which an ideal VCOM removed. VCOM came from an rppd string of about
600 kOhm. The csa's output and input reach that node through MP2 and MP3 and their shared n-well,
and the filter carries it to the OTA's non-inverting input, so with INN open a positive loop of
gain near one formed around 1 kHz. VCOM now comes from an NMOS source follower whose gate is the
string plus a replica diode, which costs 2 uA and leaves the level where it was. The extracted
csa then gave 72.6 degrees at slow_cold (first floorplan, ``signoff sim signoff/channel.toml
csa_loop --corner slow_cold``).

Layout: first DRC and LVS runs of the csa
-----------------------------------------
The first drawings of the csa failed the kit's deck in a few places, each fixed in layout/csa.py.
Each row of thick-oxide devices had its own TGO shape, closer than 0.86 um to the next, and some
taps sat 0.1 um from an oxide edge, so one shape now covers each group of rows with the taps 0.9 um
clear (TGO.b, TGO.e). Stacked via pads of 0.4 um at a 0.5 um pitch broke M2.b and are now 0.29 um
tall. Resistor units at a 0.9 um pitch left gaps in their implants (pSD.b, EXTB.b), so they sit at
0.85 um and the implants merge. The PMOS source rows and the upper row of the input pair lay more
than 20 um from a well tie (LU.a) and got ntap rows. Metal3 lines that carried a port label were
shorter than the label (M3.d, Pin.f). Cf sat 0.52 um from a grid capacitor (M5.b, TM1.b) and moved
into the gap between capacitor rows. LVS refused the schematic's estimated wire loads, which the
drawn csa no longer needs. After the csa was resized the folding sinks got separate sources, so
they are drawn as three diffusions (A, B, A) without dummies, since a dummy between two nets would
be a real device.

Startup bench: operating point at AVDD = 0 V
--------------------------------------------
With the bandgap in place and VCOM on its follower, the startup deck's operating point (DVDD up,
AVDD at 0 V) failed at slow_hot and slow_cold, and which corners failed changed with the order of
the bias block's lines. Most nodes then float between devices that are all off. Starting the
transient from rest instead made HIT follow DVDD while DVDD itself ramped below the hv PMOS
threshold, and a ramped reference current did not help. A shunt of 10 TOhm from every node to
ground (ngspice's rshunt) mended slow_hot but not slow_cold with the extracted csa, and 1 TOhm and
10 GOhm failed there too. The startup decks now use 100 GOhm, which converges through gmin
stepping at every corner. It draws 12 pA at IN, about 1 % of the 1 nA return current (extracted
csa, ``signoff sim signoff/channel.toml startup`` at each corner on a copy).

Self-test fault: a slow path that is only a little faster
---------------------------------------------------------
The first planted fault drew the slow return device of INJ at the size of a switch, about 90
times its current. At tt the falling 2 fC step then gave no hit, since MP2 carried the returning
charge as about 10 nA. The planted fault is now the gate of that device wired to ENBL, so INJ
returns within tens of nanoseconds, and selftest_run counts a hit after the falling edge of
TEST_LARGE at every corner (extracted csa, the fault check of ``signoff run
signoff/channel.toml --only faults`` on a clean clone).

Bandgap: start-up oscillation, operating point and margin
---------------------------------------------------------
The first bandgap fed its error amplifier's tail from its own current and started by pulling the
PMOS gate line. It relaxed with a period of about 11 us, with CTRL at its low rail and the tail
collapsing with the core current. The start-up leg now lifts CTRL, the dominant node, through an
NMOS follower. With the self-biased tail the channel's operating point also failed, and the
fallback left VREF_SH at 0.82 V, so the tail now comes from the IREF master. A capacitor from
CTRL to VSS gave only 36 to 52 degrees of margin, because the amplifier's mirror pole, the gate
line and the VB node each cost 5 to 12 degrees. A 4.5 pF Miller capacitor from PGATE to CTRL gives
67 to 71 degrees (``bandgap_loop``, schematic).

Bandgap: mismatch and the self-test step
----------------------------------------
With a 1:8 emitter ratio and small devices, VTH - VREF_SH spread by 1.13 % over mismatch, mostly
from the amplifier's offset and the branch sources. A 1:24 ratio, a 400 um2 pair, 4u/40u loads and
3u/60u sources bring it to 0.40 % (``bandgap_loop`` with 30 samples at tt). The self-test steps
first came out 5.5 % high, because the tap copy was a 1u/20u device against the 3u/60u branch
sources. It is now a full unit, and the divider units were trimmed.

Noise bench: the first cut's ENC was flattered
----------------------------------------------
In the noise bench's 0.2 fC event, the first cut's VREF_SH bounced by 7.8 mV and VTH by 9 mV. That
added about 13 mV to the SH_OUT peak, which sets the bench's gain, so the first cut's 189 e and its
thresholds read low. With VREF_SH held by 24 pF it moves 0.3 mV, and the same chain read 207 e
before the csa's noise work brought it to 153 e.

CI: the extracted csa slowed every bench
----------------------------------------
With the csa extracted, the clean-clone CI run took 33 minutes against its aim of 30. The extracted
csa has 194 MOS devices (49 of them dummies with every terminal on one rail) and about 1000
capacitors, and with the MOS models' internal nodes the channel's netlist holds 3014 nodes, 1936 of
them in the csa. Every operating point needs dynamic gmin stepping, which took 4.7 s at tt against
1.0 s with the csa schematic, and every halving of the threshold search starts from one. The
transient decks now run on ngspice's KLU solver (the operating point takes 2.4 s), `.noise` stays
on the sparse solver, which is the only one ngspice runs it on, and the threshold search puts its
event at 0.2 us, stops at 1.4 us and halves 0.15 to 0.35 fC seven times. One threshold run at tt
went from about 84 s to 48 s (``signoff sim signoff/channel.toml threshold --corner tt --samples
0``), and seven mismatch samples gave the same thresholds as before within the 1 to 2 aC
resolution of the two searches.

CSA: oscillation while POR holds the reset switch
-------------------------------------------------
In the start-up runs of the extracted csa at tt and slow_cold, CSA_OUT oscillates at about 17 MHz
between 0.5 V and 2.3 V from 12 us to 44 us, while POR falls from 2.5 V to 1.5 V and holds XMRST
on. The schematic shows only a short burst at 12 us. XMRST closes the loop from CSA_OUT to IN
through tens of kOhm, which with the 1 pF detector puts a pole inside the OTA's bandwidth, and the
OTA is compensated for a feedback factor near 1/130, not 1. HIT is held low during POR, so the
startup row still counts the event once with no stray pulse at every corner, but the oscillation
lifts VCOM by up to 140 mV and costs the startup deck some 40,000 time steps (``signoff sim`` of
the startup deck to 60 us at tt with POR, VFB, CSA_OUT, IN and VCOM saved, extracted csa).

A stronger switch cannot fix it. With POR forced on the extracted csa at tt, the loop that XMRST
closed around Cf had 64 degrees of margin at POR = 1.9 V, 8.5 at 2.1 V and -6.6 at 2.2 V, and an
ideal resistor across Cf in its place gave 21 degrees at 100 Ohm and -5.6 at 100 kOhm, since a
resistor R across Cf puts a zero at 1/(2 pi R Cf) near the loop's crossover. The reset now returns
IN (XMRSTI, 1u/2u) and CSA_OUT (XMRSTO, 4u/1u) to VCOM through switches of their own, so the
feedback factor never exceeds Cf / (C_in + Cf), the one the OTA is compensated for. XMRSTO at
0.5 um length (2u to 8u wide) and 2u/1u made the startup deck's operating point at AVDD = 0 V fail
at slow_hot on the extracted csa, and 4u/1u converged at all four corners. XMFAST must stay slower
than XMRSTI into IN's 1.3 pF: at 6u/1u the OTA current that XMRSTO passes into VCOM reached the
non-inverting input first and pulled VCOM 0.16 V off near 22 us (schematic, tt). CSA_OUT's largest
distance from its own 1 us moving average, from the end of the ramp to READY, fell from 1103 mV to
56.5 mV at tt and from 1217 mV to 505 mV at slow_cold, and was 423 mV at slow_hot and 7.5 mV at
fast_hot (a copy of the startup deck that saves POR, READY, VCOM and IN, extracted csa, one run a
corner).

The reset closes no loop around Cf, but at the slow corners POR peaks at only 2.2 to 2.3 V against
VCOM at 1.31 V, so the three NMOS switches are barely on when the OTA's tail turns on at 14 to
16 us. The input pair's gate-source capacitance then kicks IN and the filtered VCOM node down, the
filtered node recovers slowly through XMFAST, and the OTA drags VCOM down to 1.0 V through XMRSTO
from its 17.5 kOhm follower until XMRSTO opens near 25 us. These did not fix it (schematic):
XMRSTO up to 16u/0.5u, XMRSTI from 0.5u to 4u wide, a short from IN to the filtered node (which
also broke the slow_hot operating point), and PMOS switches in the VCOM well driven from a local
inverter on POR (75 mV at slow_cold, worse at tt with VCOM dragged to 0.92 V). POR at twice its
capacitance and sink (0.4 pF and 16 nA) gave 411 mV at slow_cold and 393 mV at slow_hot.

The switches now take RST from the bias block, high at the full AVDD level until the DET bypass
opens, 30 to 70 us before READY. With a plain inverter edge, the swing grew to 929 mV at tt: the
channel charge of XMFAST landed on the 8 pF filtered VCOM node, some 6 mV, and the csa turned it
into a 0.75 V step that MP2 returned over 15 us. RST now falls as a ramp of about 15 us (0.2 uA into
1 pF), so the switches close off slowly and their charge leaves by the VCOM side. The swing is then
28.2 mV at tt, 20.0 mV at slow_cold and 2.6 mV at fast_hot, and the csa is reset at the end of every
ramp, however slow (startup deck, one run a corner, extracted csa, branch of revision aac12c8).

Channel: AVDD steps counted through the detector
-----------------------------------------------
Every bench returned the detector's cathode to AVDD, so each millivolt that AVDD moved within the
shaping band put 1 fC on IN. At tt a +1 mV AVDD step with 100 ns edges gave a stray pulse on each
edge, while with the cathode on a quiet source a 10 mV step gave none. The channel now gives the
cathode its own output DET, AVDD through 2.5 MOhm and 40 pF. A first cut with 10 MOhm and 10 pF lost
9 % of the CSA step, since the detector's charge divides between the csa and the filter capacitor
(194.4 mV without the filter, 177.5 mV with 10 pF, 189.8 mV with 40 pF, chain at tt). With 10 MOhm
in fifteen units, the startup decks' 100 GOhm shunts pulled DET 2 to 8 mV low, and five units of
500 kOhm leave about 0.25 mV.

Bias: DET's drift check as a level
----------------------------------
The first drift check cleared READY's timer for as long as AVDD - DET exceeded 30 mV. That closed a
loop through the timer, the bypass and DET with no DC state between its two ends, and the idle
deck's operating point failed at tt. The check now pulls READY low directly and clears the timer
with a pulse of about 3 us on each rising edge (idle supply 166.61 uA at tt).

Bias: READY over the reference current range
--------------------------------------------
READY waited until a bandgap unit (0.91 to 1.11 uA, independent of IREF) sank more than sixteen IREF
master units (0.8 IREF). At slow_cold with IREF of 1.15 to 1.25 uA it never did and HIT stayed low.
Twelve master units passed 1.25 uA, but then a supply held at 1.6 V released READY at 0.75 uA
(bias block alone, AVDD held at steps from 1.4 to 2.6 V). The check now compares 0.7 V_BG with the
Vbe of a pnp on two master units, which depends on IREF only through UT ln(IREF). READY first rose
at 2.75 to 2.82 V of AVDD at all four corners with IREF of 0.75 and 1.25 uA.

Startup decks: operating point with every supply at 0 V
-------------------------------------------------------
With the drift check's sinks on IREF, the operating point at AVDD = 0 V failed for IREF of
1.25 uA at tt and slow_cold and of 0.75 uA at slow_cold, and after the sinks moved to the bandgap
gate it still failed for 0.75 uA at slow_cold and for the 100 us ramp at slow_hot, through gmin
stepping, source stepping and the transient fallback. KLU, 5e10 and 3e11 Ohm shunts and more
iterations did not help, and 2e11 Ohm helped one case and broke another. With DVDD at 0 V too, the
search converged in both failing cases with the 100 GOhm shunt, and failed in both without it
(ngspice on the decks' own netlists, operating point alone). The startup decks now raise DVDD over
the first microsecond, still before AVDD, and keep the shunt.

Model: pulse width of a small event in the undershoot at slow_hot
-----------------------------------------------------------------
The model bench's worst pulse at slow_hot is a 0.5 fC event 3 us after a 2 fC event. It still
starts in the undershoot, and the transistors count it for only 295 ns, so a few nanoseconds
decide the row. The first model gave 15.0 % there against the 10 % limit (5.95 to 9.38 % at the
other corners), because its comparator was a pole that started from the full depth of the
undershoot, while the transistors' first stage (node A) moves only about a fifth as far. Five
attempts are recorded, each from single runs of ``signoff sim signoff/channel.toml model --corner
C`` with the extracted csa:

1. An exponential first stage in the comparator: tt went to 12.6 %, reverted.
2. A floor on the comparator's state: slow_hot moved little and fast_hot broke, reverted. A later
   run showed why: the CSA's fitted loss during the rise (negative at every corner) was applied to
   the whole CSA level rather than the new charge, which made a small step in the undershoot 10 %
   too large at fast_hot and hid the comparator's late rise there.
3. The rise loss applied to the new charge alone, and the comparator's input floored below rest at
   a level taken from a DC sweep of node A at each corner (``model_rail``): 4.98, 5.50, 12.20 and
   6.71 % at tt, slow_cold, slow_hot and fast_hot.
4. Attempt 3 with a fall delay that follows the slope of SH_OUT, fitted to the 2 fC and 0.3 fC
   pulses of ``model_csa``: 4.75, 4.78, 11.72 and 4.43 % (11.02 % at slow_hot in the CI run of
   0a26f07).
5. A charge taken at its own time inside the model's 10 ns step. The model took every charge at
   the end of a step and held half of it over that step, so an event that fell on a step's edge
   counted from 5 ns before or after its time, whichever of two Icarus processes ran first; the
   shared events all fall on the step grid. It also let MP2 return the new charge over the whole
   step. In Icarus, with the parameters of the slow_hot model run of revision 1c43e25, the pulse
   measured 262.5 ns with the event on the grid and 265.3 ns one nanosecond later. The model now
   returns the old level up to the charge's time and the new one after it, and holds the jump
   for the part of the step after it (``tests/test_model.py`` checks that an event on the grid
   and one a picosecond later give the same width within 0.1 ns). Runs: 4.64, 4.33, 9.53 and
   7.41 % at tt, slow_cold, slow_hot and fast_hot, the same in the CI run of ef21ffe; kept. The
   same model with a 5 ns step, every fit redone at that step, gave 10.07 % at slow_hot and was
   not kept.

The chain rerun at slow_hot with SH_OUT, SF_OUT, VTH, VREF_SH and node A saved (model_chain of
the slow_hot model run of revision 1c43e25, extracted csa, to 56 us) split what is left. At the
level of SH_OUT the model's pulse is about 24 ns narrower than the transistors' between the
rising and falling trip points (the fitted shaper run in Python on that run's parameters). About 2 mV of it at the falling trip point is the undershoot
of the 2 fC event, which in the transistors is deeper early and shallower 3 us on than the
fitted CR-RC gives: the comparator kicks VTH by up to 7 mV at each pulse, C_TH carries about a
fifth of that to VREF_SH (1.4 mV), and by the shaper's equations a VREF_SH step reaches
SH_OUT - VREF_SH with up to the shaper's gain. The follower also settles in two parts (0.83 of a
step at once, the rest over some 800 ns), which the model's single gain leaves to the fitted
shaper. In Python fits on the slow_hot block runs, unequal CR and RC time constants and a
two-part follower did not narrow the gap at SH_OUT; a heavier weight on the undershoot closed
4 ns of it but moved the falling edges of the isolated 2 fC and test pulses by 17 and 5 ns, and
was not taken into the model. With 9.53 % at slow_hot the row is met, with 0.47 % to spare.

Model bench: operating point lost on a slipped feedback leg
-----------------------------------------------------------
With XMPFB in bias at half its length, the model bench at tt stopped with "too few samples for a
slope between 5.3e-06 s and 5.3e-06 s". The model_csa deck's operating point had failed through
dynamic gmin stepping, true gmin stepping and source stepping, the transient fallback left the csa
in reset, and CSA_OUT moved by no more than 12 mV for the 2 fC event. Revision 36249d5 had dropped
the 1 TOhm shunt (rshunt=1e12) from every deck that holds the csa, and V_BG, the only figure that
the model decks guarded, was in its window. The model decks of the whole channel (model_csa,
model_selftest, model_noise, model_chain) now echo POR at the start, and the bench refuses a deck
whose POR started at 0.3 V or more. The operating point itself failed because POR's 8 nA sink
against 0.2 pF gives the search a second state with POR up and the csa in reset. The bench harness
now sets a nodeset of POR at VSS, which took the same patched deck at tt through dynamic gmin
stepping at once, with V_BG at 1.2013 V throughout (ngspice on the filled model_csa deck of the
half-length copy, tt header, with and without the nodeset). The shunt stays only in the decks that
start from AVDD = 0 V. With the shunt, the unpatched channel at tt gave a return current of 1.009 nA
against 0.999 nA without it, a width error of 4.64 against 4.55 % and a count loss of 6.34 against
6.35 % (``signoff sim signoff/channel.toml model --corner tt`` on dc5d5b1 and on 36249d5).

Model bench: fit windows fixed to the channel's own return
-----------------------------------------------------------
The return slope was fitted from 300 ns after the 2 fC event to where the drop fell under 120 mV,
and the tail from the 0.3 fC event's drop 300 and 900 ns after it. With XMPFB at a quarter of its
length the return current is some five times larger, the drop is already under 120 mV at 300 ns,
and the slope window is empty (the same error as above, on that run's model_csa data). Its tail
of 30 ns would also have put the sample at 900 ns far under the waveform's noise of about 0.1 uV. The slope window now starts up to
300 ns before its end, but never within 100 ns of the event, and the tail samples come forward to
where the drop falls to 5 mV and then to a twentieth of that. On the channel's own CSA_OUT at tt
neither moves, and the slope and tail came out the same to 14 digits on the data of the run
above. The same circuit at slow_hot then stopped with "no complete HIT pulse after 1.1e-05 s",
since it does not count 0.3 fC, and the fall law took its second point from that pulse; it now
takes it from the small test step where the 0.3 fC event gives no pulse. At tt and fast_hot the
patched copy of dc5d5b1 then stopped with "no CSA level -200 ns away from -0.648417 mV": the
0.3 fC step had fallen to 2.9 mV 150 ns after the event and under CSA_OUT's overshoot of about
0.6 mV at 200 ns, and the step was taken back to the event from every sample from 100 to 300 ns.
Only samples still 5 mV above rest count now; on the channel the least of them is 13.5 mV, so
no step moves at any corner (the model_csa and model_selftest data of the four runs of dc5d5b1).
A slower return
overflowed exp() in the tail search (a return of 0.3 times 0.1 mV/ns in tests/test_model.py), and
the MP2 law now takes levels of more than 700 tail voltages in a form that cannot overflow.

Model bench: half-length feedback leg not caught
------------------------------------------------
With XMPFB at half its length (about 2 nA of return current) the model's threshold rose from
0.226 to 0.256 fC at tt, and reached 0.290 fC at slow_cold and 0.286 fC at slow_hot, under the
0.3 fC of the row model_threshold (36249d5 with the shunt back in the model decks, one run at each
corner). The channel's own least counted charge was 0.263, 0.297 and 0.293 fC in those runs. The
planted fault feedback_length draws XMPFB 2 um long instead, the length of the NMOS sinks above it.

Channel: stray pulses from slow supply ramps
--------------------------------------------
The POR is lifted by the ramp through 0.2 pF against about 8 nA, so it never fires for ramps
slower than about 35 us. With the bandgap and the csa's present sizes, ``make crossings`` found
stray pulses on HIT while AVDD rose over 100 us at tt (63.6 to 68.1 us), slow_cold (one of 6.2 us)
and fast_hot (two, from 44.9 us on), and over 1 ms at fast_hot (443.1 to 444.5 us). Each came
while AVDD was between about 1.5 and 2.2 V, where only the POR could hold the comparator. That
run had the extracted csa, and slow_hot did not run, because its operating point at AVDD = 0 V
failed on the KLU solver that the deck used at the time.

The bias block now makes READY, which holds the comparator's pull-down off until AVDD is above
about 2.7 V (a divider against V_BG), the bandgap sinks more than 0.8 uA, and a 2 pF timer
charged by 25 nA has run for about 110 us. The eight slow ramps then counted the event once with
no stray pulse (doc/crossings.rst), and a new row, ``startup_slow_ramp``, holds a 100 us ramp at
every corner in CI.

Operating point lost with the power-on hold
-------------------------------------------
The first clean-clone CI run with READY in place (revision 61747e6) had two benches without a
figure. At tt the operating point of the model bench's model_csa deck failed through dynamic gmin
stepping, true gmin stepping and source stepping, and ngspice's transient fallback started the
run with POR at 2.51 V, so the csa sat in reset and no return slope could be fitted. The
datasheet's event, width and recovery decks at tt failed the same way. One threshold sample at
slow_hot (sample 15) lost its last operating point on the KLU solver. Each failing solve warned of
a singular matrix at nets of the extracted csa that have no DC path, so the solve had leaned on
gmin stepping, and the extra nodes of the hold were enough to tip it. Every deck that holds the
csa now sets a 1 TOhm shunt on every node (rshunt=1e12), which draws 1.2 pA at IN, about 0.1 %
of the return current. With it the model_csa operating point at tt converged by dynamic gmin
stepping with POR at 0 V and READY high, and the failed threshold sample gave 0.244 fC and 10.06
times the noise (ngspice on the CI run's own decks). The shunt was later taken out of every deck
that starts from an operating point at rest, because it would also hide a floating gate, and the
bench harness's nodeset of POR at VSS gives the search the state it needs (see the entry on the
slipped feedback leg). Thirty threshold samples at slow_hot then all converged, with a mean plus
3 sigma of 0.265 fC (``signoff sim signoff/channel.toml threshold --corner slow_hot`` on 0c9818e,
without the nodeset).

Sequencer: first start lost after reset
---------------------------------------
The bench's first start came in the clock after rst_n rose, while the two-flop reset synchroniser
still held the registers, so the sequencer never saw it. The bench now waits four clocks after the
release. A start must follow the rise of rst_n by more than two clocks.

Sequencer: bench gaps
---------------------
Two weaknesses of the first bench were found by cases added to it. A channel with 2.5 us HIT
pulses, longer than the hit window, showed that the first cut counted the level rather than the
rising edge. The reset test first ran only on the RTL, where a register without reset still starts
at a defined value in Icarus, so it now runs on the Yosys gate netlist too, and its wait for the
second reset is bounded so that a stuck sequencer fails rather than hangs.

Sequencer: simulator and flow
-----------------------------
Icarus 13 refused ``before`` as a name (it is a SystemVerilog keyword), needed a cast on an enum
chosen by ``?:``, would not bind a string parameter through the instance, and crashed on a queue
passed as ``inout``. Each was rewritten in plain constructs. In the flow's final session
``report_worst_slack -corner`` did not exist, so flow/final_slack.tcl reads each corner's scene
with ``sta::worst_slack_scene``.

Datasheet: recovery bench time-out
----------------------------------
The recovery bench, which steps the event charge up to 10 fC at slow_cold and fast_hot, ran past
signoff's default time-out. datasheet/datasheet.toml now gives it 60 minutes. The datasheet's
benches also write to their own folder (build/datasheet/benches), because a folder inside the
source tree was refused.

Benches: KLU slower with DET and RST
------------------------------------
The first clean-clone CI run with DET and the new reset was stopped after 37 minutes, still short
of its last benches. The chain deck cut to 25 us took 172 s on KLU and 33 s on the sparse solver,
with about the same number of time points (1956 against 1597), and neither the IREF waveform nor
RST's capacitor changed that (ngspice on the deck's own netlist, four variants run side by side).
Every deck now runs on the sparse solver, which the noise and threshold decks already used for
.noise, and on which the supply_step deck's operating point also converged where KLU's failed.
These runs and the CI runs of this entry shared the machine with the processes of an earlier CI
run that had been stopped by its folder name and went on running, so their seconds are high by an
unknown factor; the side-by-side ratios and the iteration counts below do not depend on it.

The operating point of the channel now takes 1,944 Newton iterations at tt, against 862 before DET,
RST and the redrawn csa. Nodesets on DET, the timer and the hold nodes, the 1 TOhm
shunt (1,257 iterations), KLU, reltol of 1e-3 (1,139) and noopiter did not bring it near the old
figure (ngspice on the threshold deck's own netlist, operating point alone). It is not fixed, and
its effect on the CI time was not measured on a quiet machine when this was written.

With RST on ARM (see the next entry) KLU is the faster solver again: the chain deck cut to 25 us at
slow_cold took 20 s on KLU and 36 s on the sparse solver, and one operating point 2.0 s against
3.7 s at tt, with fill-ins of 5,008 and 10,849 non-zeroes in 3,850 equations (ngspice on the decks'
own netlists, side by side on a quiet machine). The transient decks are back on KLU, and .noise on
the sparse solver. The threshold search now alters the event's source in place instead of reading
the netlist again for each halving, and takes the state at rest from its first run instead of a
separate operating point: one sample at tt went from 65 s to 35 s with the same threshold and
V_TH to the last digit (``signoff sim signoff/channel.toml threshold --corner tt --samples 2``).

Channel: operating point at rest lost at slow_cold with the csa on RST
----------------------------------------------------------------------
In the clean-clone CI run of a51cea9 the chain deck at slow_cold gave no figure: its operating
point failed through gmin and source stepping, and the transient fallback started with POR at
2.43 V and RST at 3.0 V. The same deck's operating point alone failed on the sparse solver and on
KLU, with and without the 1 TOhm shunt, without RST's nodeset, with RST's pull-down or capacitor
taken out, with nodesets on DET, the timer and DET_OPEN, and with a plain IREF source. With the
csa's reset port on POR instead of RST it converged at once (ngspice on the deck's own netlist,
operating point alone). The csa's switches need RST at the slow corners, so the fix had to be an
operating point that holds with them, not a return to POR.

Cause: the search for the operating point (dynamic gmin stepping) puts a conductance from every
node to VSS and lowers it step by step. While it is large, the high-impedance nodes of the power-on
checks (the AVDD divider, the timer on its 25 nA charge) sit where a channel still held would put
them, so RST was at AVDD and the switches held IN at VCOM. Near 1e-8 S the timer and the checks
flipped, RST fell, and IN, whose only other DC path is the nanoampere feedback leg, was left to a
shunt that still outweighed it. The search could not follow that jump and failed. Tying the timer
to AVDD through 1 kOhm made the same deck converge. A timer flipped to rest at VSS did not, until
its clear line, which the power-on checks drive, was tied to its idle level too (ngspice on the
deck's own netlist at slow_cold, operating point alone, variants run side by side).

Fix: RST's driver draws on ARM, an 8 pF capacitor that the supply ramp lifts and a sink empties
once the DET bypass opens, instead of on AVDD. RST then has no DC path to AVDD and sits at VSS in
every operating point the search passes through, as it does at rest. The operating point at
slow_cold converged by dynamic gmin stepping in 1,404 iterations (sparse) and 1,206 (KLU), and the
chain deck at slow_cold counted all ten events (``signoff sim signoff/channel.toml chain --corner
slow_cold --samples 0``). The cost: a clear after the release, on a drift of DET, finds ARM empty
and leaves the csa to its feedback leg, which returns IN within the timer's 110 us.

The first version kept a 0.5 pF capacitor on RST, which shared ARM's charge and left RST at 94 % of
AVDD (2.82 V at slow_hot). The switches' source sits near VCOM, some 1.55 V during the start-up,
so with the body effect they lost much of their drive, IN lagged VCOM by 60 mV during a kick at
14 us, and CSA_OUT's swing in startup_iref_high at slow_hot rose from 42.9 mV to 72.6 mV against
its 50 mV row. Without the capacitor RST sits within 1 % of ARM, and its slow fall comes from a
14 nA sink on IREF into its own 70 fF: 44.7 mV there and 41.0 mV at slow_cold (single runs of
``signoff sim`` with ``--samples 0``).


Start-up decks: operating point at AVDD = 0 V lost at fast_hot
---------------------------------------------------------------
In the clean-clone CI run of 7d3df9e every start-up deck at fast_hot gave no figure: the operating
point with AVDD at 0 V failed through gmin and source stepping and the transient fallback, on the
sparse solver and with the 100 GOhm shunt. Whether it converged turned on details that leave the DC
problem unchanged, such as a capacitor on RST (ngspice on the deck's own netlist, three variants side
by side), so the search had been passing by luck. Setting IREF's DC value to its value at t = 0 did
not help either. The start-up decks now start from every node at 0 V (``tran ... uic``), which is
the state of an unpowered chip, and need neither an operating point nor the shunt. DVDD, which the
operating point used to hold up, now rises over the first microsecond.

Comparator: HIT high while DVDD comes up
----------------------------------------
With the start-up decks starting from 0 V, HIT rose for 0.13 us at slow_cold (0.05 us at slow_hot)
while DVDD passed 0.5 to 0.8 V with AVDD still off. XMP9, an hv PMOS, only lifts Y near 0.8 V of
DVDD, while the lv inverter that drives HIT works from 0.4 V. A weak lv keeper (XMKY) from DVDD to Y,
gated by HIT, now holds Y up from 0.4 V while HIT is low, and XMN9 overrides it on a hit. The
start-up decks at slow_cold, slow_hot and fast_hot then counted exactly the 0.3 fC and 2 fC events
(single runs of ``signoff sim`` with ``--samples 0``), and the chain's pulses at tt kept their
width (0.610 to 0.612 us).

Threshold: KLU's operating point lost on five samples
-----------------------------------------------------
In the same CI run 5 of the 120 threshold samples printed no threshold (tt 17 and 28, slow_cold 29
and 30, slow_hot 12): KLU's gmin stepping failed on each of their seven runs and the transient
fallback left POR up, while the sparse solver's operating point for .noise converged. The search
now checks POR and V_BG at the start of each run and, when the operating point was lost, runs again
on the sparse solver. On tt sample 17 that gave 0.2328 fC, as on its neighbours (ngspice on the
sample's own netlist).

The keeper alone did not hold at tt: in the next CI run (1863102) the start-up decks at tt still
saw HIT high from 0.51 to 0.60 us, since XMP10, some 400 times stronger than the keeper, lifts HIT
first when both turn on together near 0.4 V. A 50 fF capacitor from DVDD to Y (XCY) now carries Y
up with DVDD before either inverter works, and the keeper holds it there. The start-up decks at tt,
slow_cold and fast_hot and startup_slow at tt then counted both events (single runs of
``signoff sim`` with ``--samples 0``). The same CI run lost KLU's operating point on chain tt sample
7, so every deck on KLU now checks POR at its start and runs again on the sparse solver.

CI time: the mismatch pulse width on a one-event deck
-----------------------------------------------------
The CI run of 1863102 took 29.5 minutes without reaching signoff/csa.toml: 21 minutes of channel
rows (threshold 92 CPU-minutes, the chain's ten mismatch samples at tt 13) and 8.5 minutes of planted
faults, in which the model bench at slow_cold for feedback_length is the longest. The mismatch
samples of the pulse width now run benches/pulse.sp, one 2 fC event in 5 us, instead of the
110 us chain: 7 s a sample against about 90 s, with the same widths within 1 ns on two samples
(0.6302 and 0.6311 us against 0.6290 to 0.6306 and 0.6299 to 0.6314 us in the chain).

Layout: first DRC run of the comparator
---------------------------------------
The first drawing of the comparator matched its schematic in LVS but failed LU.a once. The
hysteresis row sat between the AVDD well's bottom tie and the input pair, so the upper edge of the
pair's lower row lay more than 20 um from a well tie. An ntap row now separates the hysteresis row
from the pair. LVS also needs the schematic without its estimated wire loads, which went out when
the channel took the drawn comparator.

Comparator: wiring on A raised the count threshold
--------------------------------------------------
With the first drawing of the comparator the channel's threshold at tt rose from 0.2297 and
0.2328 fC to 0.2469 and 0.2516 fC (two mismatch samples, ``signoff sim signoff/channel.toml
threshold --corner tt --samples 2``, the schematic with its 5 fF estimates against the extracted
layout). Taking the extracted capacitances of A alone out of the netlist gave back 0.2297 fC for
the first sample, while those of X1 and TAIL gave 0.2484 and 0.2500 fC (ngspice on the threshold
deck's own netlist). Cause: A, the first stage's output, carried 54.6 fF of wiring, since its
trunk ran in the middle of the channel beside N1's (10.6 fF between them) and the clamp row lay at
the bottom of the NMOS rows. A's trunk is now the one nearest the rows, with a free track beside
it, and the clamp row lies next to the loads, which leaves 33.2 fF and a threshold of 0.2375 and
0.2391 fC in the same run. A first reorder put X1's trunk beside IB_CMP, the tail's gate, with
11.6 fF between them, so AVDD now runs between the two (3.1 fF remain, from the rows). The
threshold at the other corners was not run on the drawn comparator.

Comparator trip bench: delay and kick
-------------------------------------
The first trip bench ramped SH_OUT at 1 mV/us and read SH_OUT - VTH at HIT's rising edge: 1.72 mV
at tt extracted and 0.81 mV on the schematic. At 0.1 mV/us the ramp's level when HIT rose lay only
0.28 and 0.22 mV over VTH. Near the trip the first stage gains slowly, so HIT rose about 1 us late
at 1 mV/us (0.28 us later still on the extracted comparator), and as HIT rises the pair kicks
SH_OUT by about 1 mV through its 10 kOhm and VTH by 0.6 mV, which a reading at the edge catches.
The bench now ramps at 0.1 mV/us and takes the ramp's level over VREF_SH at the edge, less
VTH - VREF_SH at rest.

Comparator: supply detector diodes with their well on the drain (open)
----------------------------------------------------------------------
XMD1 and XMD2, the two PMOS diodes of the supply detector, have their well on their drain (D1 and
EN) while their source sits one diode drop higher, so each source junction is forward biased and
carries the detector's 0.25 uA as a diode would. The simulation models that junction, but not the
vertical PNP it forms into the substrate, which can carry a multiple of it. Moving each well to its
source would remove the junction, but then two PMOS thresholds of about 1 V each at slow_cold and
an NMOS threshold exceed 3.0 V, and EN would not rise at all. It is not fixed: the detector needs
a trip point built from quantities that stay under 3.0 V at slow_cold, for example one PMOS diode
and a resistor divider, and it was found while the comparator was drawn, after the last CI run.
