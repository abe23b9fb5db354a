============
Design notes
============

Each entry is a failure met while the column was designed, with its cause
and the fix that was made. Entries 1 to 19 are from schematic simulations,
and later entries from the extracted pixel and comparator unless they say
otherwise, at the corner named.

1. Latch decisions that depended on the time step
-------------------------------------------------

At default tolerances and a 10 ns maximum step, 9 of 181 comparator
decisions in the comparator bench came out wrong, some with 70 mV at the
preamplifier output. The StrongARM resolves inside one time step, and Newton
can settle it in either state. The sign-off configuration sets reltol=1e-4
for every simulation, which gave no wrong decision against a 0.1 ns step run
at all three corners.

2. Comparator hysteresis
------------------------

The StrongARM outputs first drove the upper NMOS of the SR latch's NAND
stacks, whose gate load depends on the stored bit. The comparator showed
2.5 mV of hysteresis. The latch inputs now drive the lower NMOS, and the
hysteresis fell to the 0.25 mV resolution of the ramp.

3. Preamplifier tail current
----------------------------

A single 10/2 tail device mirrored from a 2/2 diode gave 5.9 uA instead of
5 uA, because its width is far from the diode's. The tail is now five 2/2
devices beside the 2/2 diode and carries 4.9 uA at typical.

4. StrongARM kickback
---------------------

With 2/0.3 input devices the kickback on the column line through 100 kOhm
was 4.6 mV at typical and 7.5 mV at fast_hot. Inputs of 1/0.3 halved it
with no loss of speed that matters at an 8 MHz strobe.

5. DAC settling set by the string
---------------------------------

Each tree node hangs on a string tap through closed switches, about 3 pF on
the 300 kOhm string in all. A code step moves the taps themselves by up to
35 mV for the step from 31 to 32, and the string recovers with a time
constant near 100 ns. The switch resistance is not the limit. The step
settles to half an LSB in 392 ns at slow_cold, inside the 875 ns amplify
phase.

6. Controller input named bit
-----------------------------

bit is a reserved word in SystemVerilog, so the controller's comparator
input is comp_bit. The SPICE side connects by position and keeps the name
bit on the column and the top level.

7. Trim start after reset
-------------------------

A two-flop synchroniser on the release of rst_n delays the start of the
bias wait by two clocks. The trim therefore starts on the 18th rising clock
edge after rst_n rises and trim_done rises on the 114th. The column and
margin testbenches time their row selects from that edge.

8. Low open-loop gain of the pixel OTA
--------------------------------------

With 2/0.5 input devices and a 10/0.5 mirror the open-loop gain was about
66. Both pairs were lengthened to L = 1, which gives 90 to 130.

9. Tail device in triode
------------------------

With a 60 um cascode bias resistor in column_bias the tail device had only
0.113 V across it. The resistor is now 150 um long.

10. Charge injection at the amp edge
------------------------------------

Large short and shield switches moved every output level down by about
165 mV and put the centre at 0.50 VDD. Smaller, balanced transmission gates
bring the step on N to about 4 mV.

11. Plate-loop switches off at slow_cold
----------------------------------------

With their wells on vdd the short and shield PMOS were 1.14 MOhm near 0.9
to 1.0 V at slow_cold. Their wells, and those of the share and restore
PMOS, are tied to the shield, which follows P and O while they conduct.
This also raised the swing by about 12 %.

12. Measures evaluated twice
----------------------------

With a .control block that runs the analysis, ngspice evaluates .meas
lines again at the end of the run, and a ``param`` measure then reads
"failed". The column and margin decks have no .control block, and the swing
deck computes its derived figure with control-mode measures.

13. Comparator bias ratio
-------------------------

The column bias first made vbp with a 4/2 PMOS diode while the comparator
mirrors it with a 4/1 device. The preamplifier then drew 14.9 uA, its
outputs fell to 0.25 V and the bit never toggled. The diode is now 4/1.

14. Forward-biased junctions on O in amplify
--------------------------------------------

The PMOS halves of the O-N short and the shield switch had their wells
tied to the shield, which floats in amplify. A valley drives O to about
1.55 V against a shield near 1.07 V at typical, so their p+ drains on O
were forward-biased by almost 0.5 V. In silicon that junction is also the
emitter of a vertical PNP into the substrate, which the models leave out.
The two switches now sit in a well of their own (ow), held at the shield
while amp is low and pulled to vdd while it is high. The largest forward
bias of any junction in the pixel over a row fell to 0.21 V at typical and
0.25 V at slow_cold, where the worst case is now the first tens of
nanoseconds after a pixel is selected, while its buffer pulls the shield
down from near vdd.

15. Output centre moved by the switched well
--------------------------------------------

The ow well steps by about 0.8 V when amp rises, and the short's p+
junction on N couples that step into the gain stage's summing node. Every
output level fell by about 49 mV, and the ridge's M2 headroom at fast_hot
fell to 0.095 V. The vr tap was moved from 0.606 to 0.610 VDD (1.3 um of
res_high_po from the vpre-vr segment to the vr-vx one), which put the
levels back where they were: ridge 0.778 V, valley 1.550 V at typical,
ridge headroom 0.135 V at fast_hot.

16. Margin run too long for CI
------------------------------

One margin sample on the whole column took about 330 s of CPU at typical,
so 60 samples would have needed 330 CPU-minutes. The deck now holds a
short column: the replica, one ridge and one valley pixel, and the other
fourteen pixels as their read-switch junctions (one wide pair) and their
gate loads on the shared lines. That took the sample to 131 s. An
accounting run then showed 16,800 accepted and 5,000 rejected time points,
75 of them in every clock period even while nothing else switched: the
clock pin's buffer, unloaded, switched in picoseconds at both clock edges.
The clock pin now drives the controller's bridge directly (the clock tree
belongs to the logic, which d_cosim models), and a sample takes 62 to 68 s
at the three corners. The same change took the whole-column run at typical
to 420 s.

17. Looser charge tolerance broke latch decisions
-------------------------------------------------

With chgtol raised from 1e-14 to 1e-13 the margin sample ran in half the
time, but the comparator bench then read 25 mV of hysteresis and wrong
delays, because the StrongARM's regeneration needs the fine steps that the
charge tolerance sets on its small nodes. The default was kept.

18. Share settling at slow_cold
-------------------------------

The valley's P at the end of a normal share stood 1.055 mV from its level
after a 10 us share at slow_cold (window bench), against the plan review's
1 mV. Doubling the shield switch gave 1.092 mV and doubling the O-N short
1.172 mV, both worse. Doubling the share switch, to 3/0.15 and 4/0.15,
gave 0.88 mV, so the share switch was doubled. At 105 C the same figure
reads about 4 mV, from junction leakage that moves P over the long share,
not from settling.

19. Read switch against leakage
-------------------------------

The read switch is 416 kOhm near 0.86 V at slow_cold, against a 100 kOhm
budget (switches bench). Three times the width gave 117 kOhm. Four times
(8/0.15 and 24/0.15) gave 79 kOhm, but at fast_hot the fifteen idle
pixels' off switches then leaked enough to pull the column line: the swing
bench read 408 mV and the replica 155 mV from midway, and the nominal
margin sample made a read error. The 2/0.15 and 6/0.15 switch was kept.
With it the column line still settles within the amplify phase, and the
column reads with no error at all three corners. The row was met later at
the same widths by a well of its own for the PMOS halves (section 32).

20. Extracted pixel: summing-node and sharing-node wiring
---------------------------------------------------------

The first drawn pixel kept its MIMs under the sense plate, with met4
islands cut in the shield for the top plates of C1, C2 (N) and C_X (X).
Its extraction put 24.9 fF of wiring on N (8.5 fF to the shield, 4.4 fF to
the plate, 2.3 fF to O) and 17.8 fF on X, against 1 fF each in the
schematic's estimates. In amplify the plate steps to vr and the floating
shield follows it, so the N-to-plate and N-to-shield capacitances inject
that step straight into N, and N-to-O adds to C2. In the pixel testbenches
on that extraction every output level rose by about 400 mV, the
closed-loop gain fell from 5.8 to 4.1, the valley's M4 headroom went
negative, and the larger X capacitance put the valley share level 19 mV
below the OTA window floor at slow_cold.

The capacitor column now stands in the strip between the plate's edge and
the via wall, with its dummies and a vss met4 guard closing N in, and C_X
in the top strip. The units are drawn with a smaller top contact, which
takes about a third off each unit's own top-to-bottom fringe. N now sees
0.41 fF of the plate and 0.32 fF of the shield, N to O is 0.64 fF (0.38 fF
of it C2's own fringe), X carries 4.4 fF of wiring, and the plate 10.3 fF
to vss. The plate came out at about 120 fF to the shield and the shield at
36 fF to vss, against the 135 and 60 fF estimates (``signoff extract
signoff/pixel.toml pixel``). Flipping C1 and C_X so that their met4 plates
are vss was tried first and fails LVS, because netgen compares the MIM
terminals in order.

21. Drawn fingers change the OTA
--------------------------------

The layout splits the input pair into 1/1 fingers and the mirror into 5/1
fingers. The schematic now shows the same fingers, because the narrower
devices fall in other model bins: the buffer's loop gain at typical fell
from 110 to 93 and the window floor at slow_cold rose by 15 mV (window
bench), leaving 38 mV of the 30 mV spare.

22. Output centre with the extracted pixel
------------------------------------------

With the drawn pixel in the column the ridge sat near 0.92 V at every
corner and the replica at 0.735 VDD at slow_cold, so the trim held code 61
there, two codes from the end of the DAC (margin bench, nominal sample).
The vr tap was lowered from 0.610 to 0.603 VDD (2.3 um of res_high_po
from the vr-vx segment to the vpre-vr one). The trimmed codes became 51,
55 and 46 at typical, slow_cold and fast_hot, and the ridge's M2 headroom
at fast_hot 0.154 V (pixel_read).

23. Spread rows read no value
-----------------------------

The first CI run with the spread rows gave no value for them: pixel_read
printed ridge_v, valley_v and replica_v twice, once from its measures and
once from echo lines, and a sigma over samples needs one value a sample.
The echo lines were removed, and the rows now read 5.8 to 9.1 mV at the
three corners (CI run of 825e01c, extracted pixel).


24. Decks that ran their transient twice
----------------------------------------

A deck with both a ``.tran`` line and a ``run`` in its ``.control`` block
runs the transient twice in batch mode, once from the block and once
after it. The swing deck had done so since it was written (two
"Initial Transient Solution" lines in its log), and the column deck, given
a ``wrdata`` for the datasheet, failed its second run because the
controller's co-simulation can run only once. Each such block now ends in
``quit``. The swing deck went from 110 s to 49 s of CPU at typical with the
same figures (``signoff sim`` at typical, extracted pixel and comparator).

25. Model pixel runs with ideal phase edges
-------------------------------------------

The first pixel deck of the model bench drove the switches from bench
sources with 2 ns edges. Its levels sat 64 mV (ridge) and 37 mV (valley)
below the column's, so the model's swing was 4.6 % off at typical before
any fit. The switches' charge injection depends on the edge rate, and the
column drives them through its inv_2 and buf_4 line drivers and each
pixel's gate cells. The deck now uses the same drivers, wire loads and
pixel_gate, and the model's swing is within 1.3 % at typical, 0.6 % at
slow_cold and 4.3 % at fast_hot (model bench, ``signoff sim`` at each
corner).

26. Icarus limits met by the model and its testbenches
------------------------------------------------------

Icarus 13 stops on an unpacked array localparam ("sorry: unpacked array
parameters are not supported yet") and compares a ``string`` variable in a
``case`` statement with a width mismatch at run time. The model's
parameter reader takes names into a packed vector, and its DAC codes are a
variable set at time zero. The logic testbenches avoid an automatic
variable in a static initial block, a fixed array passed to a dynamic
array argument, and ``.size()`` on a fixed array, all of which Icarus 13
rejects or crashes on.

27. Replica resized on the extracted pixel
------------------------------------------

The replica MIM of 2.3 x 2.3 um had been sized midway on the schematic
pixel, and on the extracted pixel it sat at +41 mV (typical), +5 mV
(slow_cold) and +83 mV (fast_hot) from midway, against +-40 mV. The MIM
follows its own capacitance corner while a bench finger does not, so the
replica's distance from midway moves by about 75 mV between the corners.
The model bench's pixel deck gave the replica, ridge and valley levels in
9 s a corner, and a sweep of the MIM side from 2.3 to 2.7 um put the two
extremes equal and opposite at 2.57 um. The swing bench then read -5.8,
-36.1 and +37.7 mV (``signoff sim``, extracted pixel and comparator), and
the trimmed code at typical moved from 51 to 47.

28. OpenROAD flow of the trim logic
-----------------------------------

Three settings of the stock flow needed changing. A command bench must
print bare names (``setup_slack_ns = 8.3``), since the bench's name is
added by the sign-off. Left alone, the flow buffered every port with the
delay cell clkdlybuf4s15_1, so ``BUFFER_PORTS_ARGS`` names buf_2. The flow
reads the SDC's period in ns and hands it to ABC, which takes it as ps, so
``ABC_CLOCK_PERIOD_IN_PS`` is set to 125000.

29. Noise analysis with KLU
---------------------------

The sign-off's header selects the KLU solver, and ngspice 45 refuses a
``.noise`` analysis with it ("not (yet) supported"). The model bench's
noise deck switches to Sparse 1.3 with ``option sparse`` before its
analysis. A ``noise`` command also needs an input source with an AC value,
which the deck gives the bias level of N.

30. Buffer tracking against the OTA's length
--------------------------------------------

The buffer's tracking error from vpre to the valley level is 2.8 mV at
slow_cold against the 1 mV of its row, with a loop gain near 80. As a
third attempt the window bench's slow_cold deck of the sign-off run of
commit 3922bd1 was rerun outside the sign-off on the extracted pixel with its OTA devices lengthened in place
(the drawn parasitics kept). The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Input pair, mirror (each finger)
     - Loop gain
     - Tracking error
     - Floor gap
     - Ceiling gap
   * - 1/1, 5/1 (drawn)
     - 80
     - 2.83 mV
     - 57 mV
     - 108 mV
   * - 1/2, 10/2
     - 113
     - 2.01 mV
     - 56 mV
     - 80 mV
   * - 1/4, 5/1
     - 133
     - 1.46 mV
     - 50 mV
     - 108 mV
   * - 1/4, 20/4
     - 171
     - 1.43 mV
     - 51 mV
     - 63 mV

The error falls more slowly than the loop gain rises (1.43 mV at twice
the loop gain over the 0.26 V range of P), so part of it does not scale
with the loop gain. A cascoded load or tail would add about
150 mV of headroom to a window whose floor gap is 57 mV at slow_cold. The
row stays open as out of reach with the drawn OTA, and the column reads
with no error at every corner.

31. Summing-node wiring and the gain's loss at the output ends
---------------------------------------------------------------

The second revision gives C1 a seventh unit and takes the vss roof and the
met4 guard off the N track, so that the gain rests on MIM units and not on
wiring. Removing them took N's wiring to vss from 8.97 to 5.88 fF, not to
the 2 fF aimed at. About 2.0 fF of the rest is the seven units' own
top-to-bottom fringe, 1.2 to 1.7 fF the met4 strap along the column and
1.9 fF the 16 um met2 track to the input pair, most of it fringe to the
substrate (``signoff extract signoff/pixel.toml pixel``). Going lower
means moving the O-N short and the input pair beside the capacitor column.
That redraw was left for the tiled pixel, and the 2 fF aim stands in
signoff/pending.

The closed-loop gain G - 1 read from the ridge and valley ends is about
15 % below (C1 + C_N)/C2, because the OTA's loop gain falls where the
output nears M2's and M4's edges, so the row closed_loop_gain of the drawn
pixel cannot be centred on 7 with a 10 % band. Its band was set at 5.9 to
6.6, inside the 5.4 to 6.6 it had with six units, which one unit more or
less leaves (5.54 to 5.57 with a unit missing, ``signoff run
signoff/pixel.toml``). With N's wiring deleted from the netlist the gain
read 5.72 to 5.93, a wider spread over the corners than 6.27 to 6.32 with
it, because a fixed capacitance on N weighs more when the MIMs are low.

32. Read switch in a well of its own
------------------------------------

The read switch's PMOS halves had their bulk on vdd, and near 0.86 V at
slow_cold their body effect left the switch at 366 kOhm against 100 kOhm.
They now sit in a well (rw) tied to O through two long PMOS in series while
the pixel is selected and to vdd while it is idle, at the same widths, so
the idle pixels leak as before. The switch reads 76.6 kOhm at slow_cold
(switches bench). A single 0.42/0.15 tie to O leaked enough at fast_hot to
lift the idle outputs to 1.87 V and the column line with them, so the tie
is two 0.42/1 devices in series (records in doc/attempts, read switch,
attempt 1).

33. A new select opened the short for half a clock
--------------------------------------------------

With fb rising on the falling edge of the boundary clock, a pixel selected
10 to 30 ns into that clock saw the fb line still low, so its gate cell
opened the O-N short and switched its output well to vdd for about 50 ns.
The replica's output then stood 0.33 V above its well at slow_cold, against
the 0.3 V row junction_forward_bias (pixel_read). fb now rises on the edge
that starts the row, before any select can move, and to keep neighbouring
phase edges half a clock apart amp falls half a clock after the strobe
rises instead of on that edge. The comparator still decides 5 clocks after
amp rises. The worst forward bias is 0.20 V.

34. DC sweeps with the comparator in the circuit
------------------------------------------------

The pixel_read and window benches drive their pixels through the column's
line drivers and gate cells and load the column line with the comparator.
Their DC sweeps of a unity-gain pixel then started dynamic gmin stepping at
every point, and each bench took 8 to 14 minutes of CPU instead of one.
Without the comparator, or with ngspice in its default compatibility mode,
the same sweep ran in seconds; the comparator's latch, which keeps two
stable states while the strobe is low, was the cause, and holding the
strobe high did not help. Both benches now find the window edges by
bisection on single operating points (14 for an edge, 0.06 mV apart), and
the transient and the operating points are separated by ``reset``, which
drops the solver state of one analysis before the next. A DC sweep run
after the transient without it was as slow again.

35. Drift of the floating share node under the trapezoidal rule
---------------------------------------------------------------

On the column core the valley's P drifted down by 0.9 mV/us during the
window bench's 10 us share at slow_cold, and by 1.3 mV/us with a 2 ns
maximum step, together with the shield, O and the tail node. P floats in
share inside the shield's positive loop, and the drift changed with the
step size and with the kit cells' line drivers in place of ideal ones,
which only change the time steps. Under the Gear method it settles within
0.94 mV of its 10 us level and no longer depends on the step, so the
window bench integrates with Gear. share_settling reads 0.944 mV against
1 mV at slow_cold.

36. Spread rows on the margin deck's samples
--------------------------------------------

The pixel rows now run on the column core (bias, line drivers, replica,
comparator and two pixels), which costs about 40 s of CPU a run against
about 15 s for the old three-pixel bench. Twenty mismatch samples at three
corners would have cost 40 CPU-minutes. The spread rows take the ridge,
valley and replica levels of the margin deck's own samples instead, which
read them on the trimmed short column under the controller, so they cost
nothing more.

37. Replica spread over the corners with the wider span
-------------------------------------------------------

With the wider reference span and the seventh C1 unit the replica sat at
-55.4 and +41.2 mV from midway at slow_cold and fast_hot (swing bench).
Its MIM load follows the capacitance corner together with C_X while a
finger does not, so the spread grows with the swing. Resizing the MIM from
2.57 to 2.545 um centred it at -51.1 and +52.1 mV, still beyond the
+-40 mV row, which stays open with its attempts in doc/attempts.

38. Simulation time after the second revision
---------------------------------------------

The clean-clone CI run of commit 70ee069 took 48 minutes and 349
CPU-minutes, against 22 minutes and 165 CPU-minutes before the second
revision. A margin sample took 234 s of CPU on average against 78 to 81 s,
and the column deck 1256 to 1373 s a corner against 711 to 767 s. Run side
by side on the same loaded machine, the nominal margin deck of commit
ce5ce3a took 225 s and that of this revision 288 s, with 12 % more Newton
iterations (55,377 against 49,316) and 15 % more load time an iteration,
from the fb gate cells, the park switch and the read-switch well. Most
time steps fall in the tens of picoseconds after each clock edge, and
slower bridge edges in the controller's wrapper (1 ns instead of 100 ps)
did not change their number. The rest of the growth in CI is not
explained yet, and the overrun stands in signoff/pending.

39. A pixel read again in the next frame
----------------------------------------

Every testbench read each pixel once after the operating point, while a
fingerprint reader reads every pixel once a frame. With each pixel read
again after 15 rows, the whole column at typical read the valleys 337 to
339 mV low in the second frame and the ridges 3 mV high (bench-driven
phases, the extracted pixel of the second revision). The column bench
with the controller, the margin bench and the model's comparison now read
a second frame.

An idle pixel keeps fb closed with its tail off, so O, N and the shield
float together. A valley read left them near 1.46 V, and leakage from the
mirror lifted them to 1.53 V over the idle rows, against P at vpre (1.26
V). At the next selection the plate floats until pre closes in clock 1,
and the OTA, in unity gain, pulls the shield down toward P. The plate
follows the shield through the 120 fF between them, so the OTA chases a
target that moves with it, and O fell to 0.82 V and the plate to 0.72 V.
The whole column showed twice the shift of a two-pixel column because the
column line still held the previous pixel's ridge level (0.71 V) and was
joined to O at selection. With an empty row before the second read, as on
the two-pixel column, the valley read 149 mV low. Precharge then left the
shield 27 mV under P when pre opened (5 mV in a first read), the shield's
further settling carried that onto P through the same 120 fF, and P's
share level came out 55 mV high, which the gain turned into the 337 mV.

The idle pixel is now parked. A PMOS of 0.42/0.15 holds the shield, and
through the fb switches O and N, at vpre while the share line is high and
the pixel is not selected (a NAND of the share line and the select in the
row gate cells drives its gate, park_b). A park at deselection was tried
first: it fixed the repeated read (within 2 mV) but dumped the previous
pixel's charge into vpre during the next pixel's precharge, and a ridge
after a ridge read 21 mV above a ridge after a valley, against 7 mV
before. Parking in amplify left 3 to 10 mV between frames. Parking in
share keeps the charge away from every precharge and from the restore to
vr, and left the second frame within 2 mV of the first at typical and
within 3 mV at fast_hot (383 mV low before), with 2 to 5 mV between a
level after a ridge and after a valley. The column line's previous level
still reaches O at selection, and that row-to-row part stays. The park
moved the replica from -44.8 and +50.1 mV from midway at slow_cold and
fast_hot to an uneven spread, and its MIM was re-centred from 2.545 to
2.555 um, which gives -47.0 and +48.0 mV (swing bench, signoff sim).

40. Digital bench clock against a converged reference
-----------------------------------------------------

The second frame costs the margin deck about 2.4 times and the column deck
about 1.7 times their time points. A digital clock into the controller's
d_cosim input in place of the PULSE source cut the margin deck to 0.52
times its CPU and the column deck to 0.68 times (typical, schematic pixel,
samples 1 and 2). A d_source alone made ngspice redo time steps after the
co-simulation had taken a clock edge ("time reversal in Icarus Shim VPI"),
which a source that drives nothing and puts a time point 100 ps after every
edge cured. Against a converged reference of the same sample (reltol 1e-5,
2 ns maximum step), in which both clocks give the same levels within 2 uV,
the PULSE deck at the sign-off's tolerances was within 0.14 mV on every
level, but the digital deck put the replica 1.02 mV off. The decks keep the
PULSE clock, and the CI time stays listed in signoff/pending.

41. Spread rows on a new mismatch draw
--------------------------------------

With the park switches in place the spread rows read 9.47, 11.06 and 9.24
mV (ridge, valley, replica) at typical over 20 samples, against 7.60, 8.40
and 6.32 mV before, and the valley row now misses its 10 mV at every
corner. The park cannot move the first frame's levels by that much, and a
run with the new devices in place but every park held off (park_b tied
high in the gate cells, margin bench, 20 samples at typical) read 9.65,
11.03 and 9.26 mV. The added transistors change the kit's mismatch draw
for the same seeds, and the rows had been met on one draw of 20 samples
with little room. On the new draw the second frame without the park
spread the valley by 17.7 mV and left 238 mV of trim margin, against 358.7
mV with it. The rows stay open in signoff/pending; the design fix is more
area in the input pair and the mirror.
