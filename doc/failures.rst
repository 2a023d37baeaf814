Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that the design
now carries. Figures name the run that showed them. The entries up to the first crossed-corner run
are schematic simulations at tt, 1.5 V, 27 C unless stated, and the later ones say which netlist
they ran on.

Bias too slow to follow the enable edge
---------------------------------------

The first core fed ct_main from a 100 uA replica through 2 kohm into a 10.8 pF bypass, and the
auxiliary gates from a 4 uA replica through 5 kohm and two 3.6 pF coupling MIMs. The drive bench
(``signoff sim signoff/igloo_drive.toml drive_hp --corner tt``) still saw the main gates rising at
50 ns. The cause is slewing, not the RC: 100 uA charges 10.8 pF by 0.55 V in about 60 ns, and 4 uA
charges 7.2 pF by 0.6 V in about 1 us. The fix raises ib_main to 200 uA and ib_aux to 40 uA with
replicas scaled to the same current density, cuts the centre-tap bypass to 3.6 pF and the coupling
MIMs to 1.8 pF, and lowers the feeds to 0.5 kohm and 2 kohm.

Cascode gate dip at enable
--------------------------

The function bench at tt gave settle_db = 0.22 dB against the 0.1 dB limit. The cascode sources fall
by about 0.85 V when the main pair turns on, and the gate-source capacitance of 2 x 8000 um (about
18 pF a side) couples that step onto the cascode gate, which recovered through a 2 kohm feed into
56 pF with a time constant near 110 ns. The feed is now 150 ohm, so the gate recovers in about 10 ns.
settle_db fell to 6e-5 dB.

Interstage tuned against a stand-in load
----------------------------------------

T2 was first tuned with a stand-in for the power stage of 0.83 pF and 4.7 kohm a side. The real
gates present 1.21 pF and 711 ohm a side in high-power mode, so the joined circuit peaked near
2.2 GHz with 5.2 dB of spread from 2.2 to 2.7 GHz (sparam bench, tt). Stage-by-stage .ac showed T3
and T1 resonating low and T2's secondary high. T2 went from 12 nH and 7.9 nH to 7.3 nH and 5.9 nH,
T1's windings, the drain shunt and the gate tuning were re-set by a bounded Nelder-Mead search of
150 runs of the sparam bench, and the tuning MIM across the cascode drains was removed. The spread is
now 1.95 dB with 20.5 dB of gain.

Driver drain out of headroom
----------------------------

With the 89 ohm drain drop the driver's class AB current rose to about 8 mA at 3 dBm and pulled its
drains down to 0.79 V, so the driver clipped and the output was 12.7 dBm (drive_hp, tt). The drop is
now 59 ohm and T2 steps the drain swing up to the power-stage gates, which gave 16.3 dBm.

Gate short released too late
----------------------------

The first gate-short release used 400 kohm with 1.8 pF (730 ns), so the short would still be closed
inside every drive window. It is now 17 kohm with 1.8 pF (31 ns), which opens the short near 40 ns,
about twice the time that vb_drv takes to settle with its 2 kohm feed.

Gate short across both gates
----------------------------

A single nfet between gp and gn saw 2.17 V across its drain and source at ff, 1.65 V and 6 dBm,
because an open switch carries the whole differential swing. Each gate is now shorted to the
bypassed centre tap by its own nfet, which then sees one side's swing. That figure, 1.12 V, came
from a scratch run of the driver cell alone with a stand-in load at that corner, not from a project
bench.

Bias still settling inside the drive window at ss
-------------------------------------------------

The first whole run of ``signoff run signoff/igloo_drive.toml`` missed spur_cm_lp at ss, 1.35 V,
-40 C with -38.5 dBV. The largest line sat in the lowest bins, and the sum of the main-gate voltages
was still rising by 40 mV a side over the last 10 ns of the window. At that corner ib_main charged the
centre-tap bypass and the gate capacitance of both pairs, about 8 pF by 0.8 V, in about 35 ns. ib_drv
and ib_main were doubled again, to 200 uA and 400 uA, with the replicas widened to keep the current
density, and the diode branch of the pfet mirror went to 80 uA so that its gate, which now carries
250 units, recovers quickly. The same figure then read -47.7 dBV in
``signoff sim signoff/igloo_drive.toml drive_lp --corner ss`` at that corner.

Driver overstress at 6 dBm
--------------------------

The whole run gives vmax_1v8 = 2.55 V at ff, 1.65 V, -40 C against the 1.95 V limit, on the drain and
source of a driver device. Split by the states of the peak bench at that corner, the largest
gate-drain voltage of the driver is 1.77 V while disabled, 2.24 V through the enable edge, 2.30 V in
steady low- and high-power operation and 2.38 V through the disable edge. Its gate-source voltage
reaches 2.04 V. The cause is the drive level. T1 steps 6 dBm up to about 1.2 V a side at the driver
gates at ff, where the gain is about 6 dB above tt, and the drains then swing by about 1.2 V around
1.3 V. The gate short and its delayed release keep the disabled state and the enable edge below steady
operation. The disable edge adds about 0.08 V as the drain feed rings when the current stops. The
entries that follow describe the fix.

Interstage detuned by the wider main pair
-----------------------------------------

After the main pair went to 2 x 900 um, ``signoff sim signoff/igloo_drive.toml sparam --corner tt``
gave flat_hp from 5.58 to 5.95 dB and flat_lp from 5.03 to 5.43 dB over the four supply and
temperature points, against the 3 dB limit. A scratch .ac of the schematic at tt, 1.5 V, 27 C showed
S21 peaking near 2.29 GHz, and with a test current across the main gates in place of T2 it put their
load at 0.79 pF and 913 ohm differential in high-power mode, so T2's secondary now resonated low. T1
and T2 were re-tuned together with the driver by a bounded search on a scratch copy of the netlists,
run at tt, 1.5 V, 27 C, at ss, 1.35 V, 85 C and at ff, 1.65 V, -40 C. The search weighed gain and
flatness against the main-gate swing that each milliampere of driver current buys, because that sets
the driver's share of pae_hp at ss, 1.35 V, 85 C. T1 became 7.1 nH and 8.5 nH with 300 fF across the
gates, T2 5.1 nH and 5.3 nH with 53 fF and 336 ohm across the drains, and the driver is 2 x 153 um.
The same sparam run at tt, ss and ff then gave flat_hp and flat_lp of 2.58 dB or less, gain of 15.24
dB or more, K of 91 or more and \|delta\| of 0.967 or less at every point. The 1 dB aim from 2.07 to
2.85 GHz is not met. The scratch .ac gives 4.6 dB there at tt, 1.5 V, 27 C, with 19.2 dB of gain.
Flatter solutions of the search needed an interstage of so low an impedance that the driver drew about
18 mA at ss, 1.35 V, 85 C and 3 dBm, and pae_hp fell to 21.4 % in a scratch drive run.

Driver swing at 6 dBm after the wider main pair
-----------------------------------------------

With the wider main pair in place, ``signoff sim signoff/igloo_drive.toml peak --corner ff`` still
gave vmax_1v8 = 2.23 V at -40 C. The driver's gate-drain reached 2.15 V in high-power operation and
2.23 V at the disable edge, its gate-source 2.03 V, and the main gates swung 1.08 V a side up to 1.84
V. The drive was the cause, as in the entry above. T1's voltage step-up to the driver gates, gate over
source EMF at 2.4 GHz in a scratch .ac at tt, 1.5 V, 27 C, fell from 1.82 to 1.21, and the wider
driver restores the gain. The drain drop is now 51 ohm, sized so that at 1.65 V and 6 dBm the class AB
current pulls the drains low enough to clip before the main gates reach 1.95 V. In the same peak run
at commit b571a51 at ff, -40 C, the driver's gate-source voltage is at most 1.49 V, its gate-drain
1.71 V and its drain 1.87 V (at the enable edge) in every state, and the main gates reach 1.875 V.
vpeak_1v8 is still missed at every corner, at 2.02 to 2.15 V, on xbias.xm11 between vb_aux and
aux_series after the disable edge, in the auxiliary branch of the bias cell. The same pair read 2.14 V
in the run before this change.

Gate short weakened by the smaller T1 secondary
-----------------------------------------------

With T1's secondary cut from 16 to 8.5 nH, ``signoff sim signoff/igloo_drive.toml peak --corner ff``
at commit a153243 gave the driver 1.80 V (-40 C) and 1.88 V (85 C) gate to drain while disabled, 2.08
V at the disable edge and a drain peak of 1.93 V at the enable edge. The 40 um switches, about 20 ohm
each, left up to 0.23 V of swing on the gates of the lower-impedance secondary. At the disable edge
the 2 um pull-up took about 6 ns to charge the 1.8 pF release capacitor, so the drains rose to vdd
while the gates still swung. The switches are now 120 um, the pull-up 16 um, the drain-feed bypass
14.6 pF and the drop 51 ohm instead of 44.5 ohm. The same run now gives 1.71 V while disabled, 1.71 V
at the disable edge and 1.87 V of drain at the enable edge at -40 C. A slower release (34 kohm with
the same capacitor) was tried and dropped, because the switches then still closed during the drive
window and ``signoff sim signoff/igloo_drive.toml drive_hp --corner ss --at vdd=1.65 --at temp=85``
read spur_cm_dbv = -43.7 dBV from the drifting drain common mode. With 17 kohm it reads -52.6 dBV.

Main-gate swing at the slow, hot corner
---------------------------------------

``signoff sim signoff/igloo_drive.toml drive_hp --corner ss --at vdd=1.35 --at temp=85`` gives 14.61
dBm and 22.47 % with 0.81 V a side of fundamental at the main gates and the driver drains down to 0.12
V, against the aims of 15 dBm, 0.9 V and 0.15 V. At ss, 1.35 V, -40 C it gives 15.35 dBm with 0.84 V
at the main gates. The drain drop is a resistor, so the drain idle tracks the supply. The drop that
keeps the drains and main gates below 1.95 V at 1.65 V and 6 dBm leaves the drains clipping at 1.35 V
and 3 dBm. In scratch drive runs the main-gate swing at ss, 1.35 V, 85 C and 3 dBm stayed between 0.6
and 0.75 times that at ff, 1.65 V, -40 C and 6 dBm for every drop and every T2 ratio tried. With an
earlier candidate interstage and a 30 ohm drop, the slow corner reached 1.01 V and 15.25 dBm while the
fast corner's drains reached 2.54 V. A pfet in the drain feed, mirrored from vb_drv so that it capped
the driver's mean current, was also tried in the scratch copy. Its limit moved by a factor of 1.5
between -40 and 85 C and by 1.2 between ss and tt at 85 C, because the sensing nfet ran out of
headroom at 1.35 V, so no setting served both corners.

Power stage saturated at ss, 1.35 V, 85 C
-----------------------------------------

The first cut gave pout_hp = 12.84 dBm and pae_hp = 18.7 % at ss, 1.35 V, 85 C. A drive sweep of the
first cut (``signoff sim signoff/igloo_drive.toml drive_hp --corner ss --at vdd=1.35 --at temp=85
--at drive_dbm=0,3,6,9``) gave 12.67, 12.84, 12.92 and 12.97 dBm, so more drive could not close the
row. The harmonics of the 3 dBm run's waveforms showed three limits at once. The driver clipped, with
its drains idling at 0.77 V through the drop and swinging down to 0.13 V, so the main gates got only
0.72 V a side of fundamental (0.76 V at 9 dBm, while the driver gates rose from 0.76 to 1.40 V). The
main pair sat at 0.12 V at the current peak. The cascode drains carried 0.27 V of second-harmonic
common mode beside 0.72 V a side of fundamental, and their trough fell to 0.42 V.

The main pair is now 2 x 900 um at the same idle current, with a 48 um replica, and T3's centre tap
has a 4.8 GHz trap. With these alone the same run gave 14.61 dBm and 22.7 %. A load-pull at that
point, run with plain ngspice on a parameterised scratch copy of the netlists, found the stage limited
by current, not by swing. A lower load lost power and PAE (a differential load near 33 ohm lost
0.35 dB and 2.9 % against 45 ohm), so T3's primary went from 1.41 to 1.5 nH, where output and PAE
peaked over 1.41 to 2.0 nH. The auxiliary pair was kept at 300 um, since PAE is flat within 0.1 % from
300 to 360 um and falls on either side. The run then gave 14.72 dBm and
23.5 %, with 0.92 V a side of fundamental and 0.04 V of second harmonic at the cascode drains. The
driver still clips at this point (drain trough 0.14 V, 0.78 V a side at the main gates).

Centre-tap trap worth little on a current-limited stage
-------------------------------------------------------

The trap was planned to win swing back from the second harmonic. On the wider main pair the stage is
limited by current, so the trap returns little, while the DC drop of its feed takes swing. With the
tap wired straight to vdd in a scratch copy of the design, the drive_hp run at ss, 1.35 V, 85 C gave
14.65 dBm and 23.4 % against 14.72 dBm and 23.5 % with the trap, and the cmz bench at tt gave 23 ohm a
side against 5.2 ohm. The feed was cut from 1 nH to 0.75 nH to halve its drop, with its parallel
resistor at 9.6 ohm, and the trap grew to five MIM units to keep the common-mode impedance at 4.8 GHz
under 6.5 ohm at the low cap corner (5.9 ohm at ff in ``signoff sim signoff/igloo_drive.toml cmz
--corner ff``). An 8 ohm resistor gave 6.7 ohm there, because res_generic_po runs low at that
corner and loads the trap.

Cascode drains loaded by their own wiring
-----------------------------------------

The first drawn core cost the amplifier 0.5 dB and 3 % of PAE. At ss, 1.35 V, 85 C in high-power
mode, ``signoff sim signoff/igloo_drive.toml drive_hp --corner ss --at vdd=1.35 --at temp=85`` gave
14.17 dBm and 20.6 % on the extracted core against 14.65 dBm and 23.7 % with ``--schematic``. The
merged extracted netlist held 2.25 pF from each cascode drain to its source, which is a low-impedance
node, so the drains carried about 2.3 pF more than the schematic and T3 could no longer be terminated
at the load that the load-pull chose. Each finger row had its drain and source straps side by side
over the device, every finger's met2 ran under both straps, and the met4 columns of the two nets
alternated across every row. The rows now collect drains and sources on opposite edges, outside the
active area, mirrored in pairs so that like straps face each other, and the drain and source buses
leave at opposite ends of the array and never cross. The drain-to-source wiring fell to 0.80 pF a
side, of which 0.74 pF belongs to the kit generator's own finger metal, and the same run gave
14.84 dBm and 23.6 %.

Floating node in the auxiliary bias switch
------------------------------------------

With the driver within its budgets, ``signoff sim signoff/igloo_drive.toml peak --schematic --corner
ff --at vdd=1.65 --at temp=-40`` still gave vmax_1v8 = 2.15 V, on the pfet switch that stops ib_aux,
between vb_aux and the node above it. ib_aux passed through two pfet switches in series, one on en_b
and one on aux_off. At the disable edge the supply current stops, the bond wire kicks vdd up to 1.77 V,
and the node between the switches, which both switches then leave floating, followed the kick to
2.13 V and held 2.01 V while vb_aux was pulled to ground. aux_off is the NAND of en and mode, so it is
already high whenever en is low, and the switch on en_b was redundant. It is removed, so the remaining
switch sits below the mirror device, which holds its source at vdd. The same run then gave 1.89 V, on
the driver's drain at the enable edge, and 1.85 V at tt and 1.86 V at ss.

Flatness lost on the extracted core
-----------------------------------

With igd_core drawn and extracted, the whole run ``signoff run signoff/igloo_drive.toml`` at commit
c0915cb gave flat_hp from 3.10 to 4.74 dB and flat_lp from 2.78 to 4.18 dB, worst at ss, 1.65 V,
-40 C, against the 3 dB limit and the 2.58 dB that the schematic had given. The merged extracted
netlist puts 233 fF of wiring and overlap on each main gate and 1.35 pF on each cascode drain, so T2's
secondary and T3's primary resonated low. A scratch .ac of the netlists with the extracted core put
the peak of S21 at 2.28 GHz at tt, 1.5 V, 27 C and at 2.26 GHz at ss, 1.65 V, -40 C. T1, T2 and T3 were
re-tuned together by a bounded search on a scratch copy of the netlists with the extracted core. It
weighed the worst flatness at tt, 1.5 V, 27 C, at ss, 1.65 V, -40 C and at ff, 1.35 V, 85 C against
the driver's stress at ff, 1.65 V, -40 C and 6 dBm (drain at most 1.8 V, drain less gate at most
1.78 V, main gates at most 1.84 V) and against output and PAE at ss, 1.35 V, 85 C. The flattest
point of the search (2.44 dB) needed a driver drain of 1.80 V. T1 became 7.54 nH and 8.86 nH with
300 fF across the gates, T2 4.88 nH and 4.63 nH with 49 fF across the drains, and T3's primary
1.51 nH. ``signoff sim signoff/igloo_drive.toml sparam`` at tt, ss and ff then gave flat_hp of 2.69 dB
or less and flat_lp of 2.10 dB or less, with the peak of S21 at 2.37 to 2.42 GHz in the scratch .ac.
At the same state ``signoff sim signoff/igloo_drive.toml drive_hp drive_lp --corner ss`` gave 14.73
dBm and 23.48 % at 1.35 V, 85 C, and ``peak --corner ff`` gave vmax_1v8 = 1.88 V, on the driver's
drain at -40 C.

Load-pull first run on the schematic
------------------------------------

The first ``make loadpull`` ran each point with ``signoff sim --schematic``. Its figures were low and
misleading: at 1.6 nH and 300 um it gave 14.11 dBm and 22.09 % where the extracted core gives 14.64
dBm and 22.97 %, because T1 and T2 had been tuned for the extracted core's 233 fF a gate and the
schematic core has none. It also reported eight points as failed runs, because ``signoff sim`` exits 1
when a row is missed and the script took any non-zero exit as a failed simulation. Each point now
draws and extracts its own core, runs the benches on that netlist, and counts a run as failed only
where it printed no figure.

Flatness lost again with the wider auxiliary pair
-------------------------------------------------

The load-pull on the extracted core chose a T3 primary of 1.3 nH and 540 um of auxiliary width a side
(doc/load_pull.rst has the later run). With T1 and T2 as in the entry above, a scratch .ac of the
netlists with that extracted core gave flat_hp = 4.03 dB at ss, 1.65 V, -40 C, with S21 peaking at
2.31 GHz, and 15.23 dBm and 24.53 % in a scratch drive run at ss, 1.35 V, 85 C. The wider auxiliary
gate loads T2's secondary in high-power mode, and less so in low-power mode, where the auxiliary
gate is held at ground, so the two modes peaked 40 to 100 MHz apart. A search over T1 and T2 alone
stopped near 3.0 dB. A second search also moved R5, R6 and the output tuning MIM, and weighed both
modes, with gain_lp kept above 14.6 dB in the scratch runs. T1 became 7.09 nH and 9.16 nH with 2.2
kohm and 300 fF across the gates, T2 4.84 nH and 4.32 nH with 320 ohm and 34 fF across the drains,
and the output MIM 27.9 um square. ``signoff sim signoff/igloo_drive.toml sparam`` at ss, tt and ff
then gave flat_hp of 2.85 dB or less (ss, 1.65 V, -40 C), flat_lp of 2.29 dB or less and gain_lp of
14.60 dB or more (ff, 1.35 V, 85 C). ``signoff sim signoff/igloo_drive.toml drive_hp drive_lp
--corner ss`` gave 15.12 dBm and 24.86 % at 1.35 V, 85 C, and ``peak --corner ff`` gave vmax_1v8 =
1.87 V, vgd_driver = 1.74 V and vgs_driver = 1.55 V at -40 C.

Merged extracted netlist lost gain through the kit's body resistors
-------------------------------------------------------------------

The first finger merge wrote each device as one instance with nf fingers and the summed junction
areas. At tt, ``signoff sim signoff/igloo_drive.toml sparam --corner tt`` on that netlist gave
gain_hp = 18.19 dB and kmin_hp = 527 at 1.35 V, -40 C, while the same bench on Magic's own
netlist of one transistor a finger (a copy of the configuration with ``extracted`` pointing at
build/extracted/igd_core_fingers.spice) gave 19.60 dB and 203. The device totals and the 51
wiring capacitors of the two netlists were the same. The kit's transistor models set rbodymod = 1
with fixed 50 ohm body resistors in every instance. With nf, the cascode's 1.2 pF or so of drain
junction hangs on one set of them, which loads the cascode drains with a loss that no real device
of 1,600 fingers has. The merge now writes one finger repeated with m and mult, with each finger's
share of the junctions, so each finger keeps its own body resistors. The sparam run at tt on the
merged netlist then gave the same figures as Magic's own to the five digits printed (19.601 dB and
202.79 at 1.35 V, -40 C, high-power mode) in 34.8 s against 101.6 s, both with 8 cores. At ss,
1.35 V, 85 C, ``signoff sim signoff/igloo_drive.toml drive_hp drive_lp --corner ss`` went from
15.12 to 16.25 dBm and from 24.86 to 31.58 % in high-power mode. The schematics wrote their RF
devices with nf too, in the driver as well as in the core, and now write them as one finger repeated
by mult, so that the schematic and the extracted core carry the same body resistors. LVS of the
drawn core still matches (``signoff run signoff/igd_core.toml``).

Flatness read from too few points
---------------------------------

The sparam bench took gain and flatness from its wide sweep of 100 points a decade, which holds only
nine points from 2.2 to 2.7 GHz, the first near 2.23 GHz. A scratch .ac of the same netlists with 39
points across the band gave flat_lp = 3.32 dB at ff, 1.35 V, 85 C, where the bench's nine points
gave 2.63 dB, because the low-power gain is lowest at the band edge that the bench skipped. The
bench now runs a second sweep of 51 points from 2.2 to 2.7 GHz for gain and flatness, and the post
script fails if that sweep does not span the band. The first run of the corrected bench,
``signoff sim signoff/igloo_drive.toml sparam --corner ff``, gave flat_hp = 3.13 dB and flat_lp =
3.46 dB, against the 2.31 and 2.64 dB that the old bench had printed for the same design.

Flatness re-tuned on the corrected bench
----------------------------------------

With the merged netlist corrected, the schematics' RF devices written as one finger repeated by
mult for the same reason, and the band sweep in place, the design missed flat_hp and flat_lp at ff
(3.13 and 3.46 dB, entry above). The interstage Q was the cause, since the lossless cascode drains
added gain that the corrected merge had hidden, and the low-power response fell at 2.2 GHz. A
bounded search on a scratch copy of the netlists with the extracted core and 51 points across the
band moved T1, T2, T3's primary, R5, R6, C5 and the output MIM together. It weighed the worst
flatness of both modes at tt, 1.5 V, 27 C, ss, 1.65 V, -40 C, and ff at 1.35 V and both
temperatures against gain_lp, the driver's stress at ff, 1.65 V, -40 C and 6 dBm, and output and
PAE at ss, 1.35 V, 85 C. R6 fell from 320 to 247 ohm, trading 1.2 dB of gain for bandwidth. T1 is
now 7.12 nH and 8.99 nH with 2.2 kohm and 255 fF across the gates, T2 4.89 nH and 4.41 nH with 247
ohm and 34 fF across the drains, T3's primary 1.36 nH and the output MIM 27.45 um square.
``signoff sim signoff/igloo_drive.toml sparam`` at ss, tt and ff then gave flat_hp of 2.78 dB or
less, flat_lp of 2.82 dB or less and gain_lp of 14.84 dB or more. ``drive_hp drive_lp --corner
ss`` gave 16.04 dBm and 30.95 % at 1.35 V, 85 C, and ``peak --corner ff`` gave vmax_1v8 = 1.81 V.

Schematic copies read 0.8 to 1.2 dB below the extracted core
------------------------------------------------------------

The model's first run, ``signoff sim signoff/igloo_drive.toml model --corner ss``, fitted its sweep
to the renamed schematic copies and gave err_hp_db = 0.82 and err_lp_db = 1.23 against the extracted
core, with the copies low in both modes. Two causes were found by putting groups of the extracted
core's devices and capacitors into a scratch copy of the schematic and comparing S21 at 2.2 to
2.7 GHz at ss, 1.35 V, -40 C in .sp. The main and auxiliary replicas were written as one device of
12 and 10 fingers (nf), while the layout draws, and Magic extracts, single fingers. In ngspice's
operating point at that corner the nf replica set the main pair to 4.0 mA a side against 4.75 mA
for the drawn replica, which alone cost about 2 dB of S21 at 2.4 GHz. The copies had also lost the core's wire
loads when it was drawn, so the interstage, tuned on the extracted core, was detuned on them. The
replicas are now one finger repeated by mult as the RF devices are, and the schematic copies carry
the wire loads of the drawn core in spice/igd_core_wires.spice, rounded from Magic's extraction.
The LVS schematic stays free of them. With both, the copies' S21 came within 0.04 dB of the
extracted core across the band in the same comparison, and ``signoff sim signoff/igloo_drive.toml
model --corner tt,ss,ff`` gave err_hp_db of 0.17 dB or less and err_lp_db of 0.28 dB or less. The
remainder is the layout's junction areas and the wiring left out of the rounded estimate.

Rapp fit blind to the gain expansion
------------------------------------

The same first runs fitted the plain Rapp form with an rms error of 0.9 to 1.5 dB over the five
points at tt and ss. The power stage expands by about 3 dB from -20 to -10 dBm of drive at tt and ss
(for example 20.9 and 23.8 dB of gain to T3's primary at tt in high-power mode), as the class C pair
turns on and the class AB main pair's current rises, and the Rapp form can only compress. A scratch
sweep of 14 drive points at ss showed the plain fit 1.2 to 2.3 dB off between -12 and -6 dBm, which
is where the two-tone record at 6 dB back-off sits. The model now lets the Rapp form's linear gain
rise with drive as the square root of 1 + (a/a_x)^2, one more parameter, and the same scratch sweep
sat within 0.5 dB at every point and 0.01 dB at 3 dBm. The Saleh AM-PM fit also ran out of
evaluations at ss, because the phase swings at low drive and then stays flat, which drives its beta
without bound. It is now solved in closed form for alpha and the offset on a grid of beta, refined
between grid points. A first grid that ran to beta = 1e7 let the fit at tt and ss put a phase step
below the lowest drive, an extrapolation that made imd3_dbc read 0.3 to 0.7 dB better at ss, so
the grid now stops where the knee reaches the lowest drive point. The
supply current, first a quadratic in drive, overshot by 12 mA at 3 dBm in the scratch sweep and
set the model's PAE 4 points low. It is now a quadratic in the output amplitude, since the drain
current's fundamental sets the DC current of a class AB and C stage, and came within 1.2 mA.

Crossed corners missed at the slow low-capacitance and fast high-supply ends
-----------------------------------------------------------------------------

``make crossed`` missed three rows outside the specification's corners (doc/crossed_corners.rst):
gain_lp = 13.83 dB at ss, 1.35 V, 85 C and flat_lp = 3.05 dB at ss, 1.65 V, -40 C, both with low
resistors and capacitors, and pq_lp = 40.05 mW at ff, 1.65 V, 85 C with low resistors and
capacitors. The band sweeps of ``signoff sim`` on a copy of the configuration with those corners
show the first two. With low MIM values the interstage peaks at 2.46 to 2.48 GHz and its least
gain in the band is at 2.2 GHz, while the specification's slow corner, whose capacitors are high,
peaks at 2.38 to 2.41 GHz and is least at 2.7 GHz. The slow, hot, low-supply point then has the
least gain of any, and the low resistors lower the shunts' Q as well. An operating point of the
schematic copies at ff, 85 C shows the third. The main pair's drains follow vdd through the
cascode, whose gate sits at vdd, and rise from 0.53 to 0.77 V between 1.35 and 1.65 V, while the
replica's drain stays at its gate, 0.68 V. Short-channel DIBL then raises the main pair's idle
current by 32 % (6.26 to 8.25 mA a side) and the driver's, whose drains follow vdd through the
drop, by 20 %. The bias mirror itself moves by 2.7 %.

Three attempts were run on a copy with ``signoff sim`` at the failing points and at the
specification's points nearest to them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - gain_lp, ss low RC, 1.35 V, 85 C
     - flat_lp, ss low RC, 1.65 V, -40 C
     - pq_lp, ff, 1.65 V, 85 C
     - flat_hp, ss, 1.65 V, -40 C (specification)
   * - as designed
     - 13.83 dB
     - 3.05 dB
     - 40.05 mW
     - 2.78 dB
   * - 1: interstage centred lower, C5 11.55 um and C6 4.7 um square
     - 14.06 dB
     - 2.995 dB
     - 40.05 mW
     - 2.92 dB
   * - 2: as 1, with ib_main 3 % lower (97 mirror units)
     - 13.71 dB
     - 2.995 dB
     - 39.32 mW
     - 2.90 dB
   * - 3: as 1, with ib_drv 4.7 % lower (61 mirror units)
     - 13.82 dB
     - 2.998 dB
     - 39.64 mW
     - 2.93 dB

The gain at ss, 1.35 V, 85 C falls by about 0.12 dB for each percent less main current and
0.05 dB for each percent less driver current, while pq_lp at ff, 1.65 V, 85 C falls by 0.24 and
0.09 mW. The bias therefore cannot hold both ends, and the retune that fixes the slow end with
0.005 dB to spare cuts the margin of the specification's own flat_hp at ss from 0.22 to 0.08 dB.
The design keeps its tuning and bias, and the three rows stay on the pending list. The fix that
reaches the cause is replicas whose drains track the amplifier drains over supply (a thick-oxide
replica cascode with its gate at vdd under the main replica, and the driver replica fed through a
scaled copy of the drop). That changes the drawn core and the bias architecture, so it is left for
a design that goes through the review again.

Two-tone IMD3 short of the stretch row at ss
--------------------------------------------

The run of ``signoff run signoff/igloo_drive.toml`` that signed this design off gave imd3_dbc =
-24.78 dBc at ss from the model, against the stretch row's -25 dBc, and -29.5 and -30.1 dBc at tt and
ff. At 6 dB of output back-off the two tones sweep the envelope through the drive range where the
stage expands (about 3 dB of gain from -20 to -10 dBm at ss) and where the phase at T3's primary
moves by 21 degrees (-80 to -59 degrees between the -20 and -10 dBm points of the sweep). The
expansion is the class AB main pair's current rising with drive, since low-power mode, with the
auxiliary pair off, gives -23.3 dBc at the same corner. Three attempts were recorded with
``signoff sim`` on copies.

.. list-table::
   :header-rows: 1

   * - Attempt
     - imd3_dbc at ss
     - pq_lp at tt, 1.65 V, 85 C
   * - as designed, AM-PM knee free (the first model)
     - -25.09 dBc
     - 35.76 mW
   * - as designed, AM-PM knee held inside the sweep (the model as it stands)
     - -24.78 dBc
     - 35.76 mW
   * - ib_main 10 % higher (110 mirror units)
     - -25.65 dBc
     - 38.10 mW
   * - ib_main 20 % higher (120 mirror units)
     - -26.51 dBc
     - 40.43 mW

The first figure came from an AM-PM fit that put a phase step below the lowest drive point (entry
above), so it is not counted. More main current flattens the expansion and meets the stretch row,
but 10 % more takes 2.3 mW of the binding quiescent row's margin, leaving 1.9 mW, and moves the
crossed fast corner's quiescent miss further out, while 20 % misses pq_lp itself. The design keeps
its bias, because the stretch row gates nothing and pq_lp is binding. The row stays on the pending
list with its best figure.

Centre-tap trap detuned by its route
------------------------------------

The trap and feed at T3's centre tap lie outside the drawn core, and once each was given 50 pH of
route in spice/igloo_drive.spice the cmz bench (``signoff sim signoff/igloo_drive.toml cmz --corner
tt,ss,ff``, extracted core, with the package model) read 8.81 ohm at tt, 13.30 ohm at ss and 6.42 ohm
at ff against the 6.5 ohm of zcm_hp and zcm_lp. The route adds to the 0.14 nH of the two primary
halves in parallel, so the five 30 um MIMs (9.1 pF) now resonated below 4.8 GHz, and furthest below
at the high-capacitance ss corner. The same bench on copies with four MIMs of 28, 28.5 and 30 um and
five of 28 um gave a worst of 5.34, 5.22, 6.32 and 8.33 ohm. The trap is now four MIMs of 28.5 um
(about 6.5 pF), which reads 4.41, 4.84 and 5.22 ohm at tt, ss and ff. At ss, 1.35 V, 85 C the drive_hp
bench on the copy with four 28 um MIMs gave 16.54 dBm and 30.5 %.

Replica drains that did not follow their pairs
----------------------------------------------

``signoff sim signoff/igloo_drive.toml quiescent --corner tt --at vdd=1.35,1.5,1.65 --at temp=27
--samples 0`` (extracted core, package model) gave a main-pair idle current of 10.98, 12.58 and
14.16 mA, 28.9 % more at 1.65 V than at 1.35 V, and a driver idle current of 4.96, 5.40 and 5.82 mA
(17.2 %). Each replica was a diode, so its drain sat at its own gate near 0.6 to 0.7 V while the main
drains idle at vdd less the cascode's gate-source voltage and the driver drains at vdd less the drop,
and short-channel DIBL raised the pairs' current with the supply. A cascode over a diode replica
cannot lift the replica's drain above its gate. Each replica now has a thick-oxide cascode (the
main one on cascode_gate, the driver one on vdd), the mirror feeds the top of each stack, and a
resistor divider in igd_bias holds the replica gate 0.2 V below that top. The reference pair M1 and
M2 went from 1 to 2 um, because M2's drain follows the supply and its current moved 3.7 % at 1 um
(2.6 % at 2 um). The tracking bench (``signoff sim signoff/igloo_drive.toml tracking --corner tt``)
then gave 6.0 % for the main pair and 1.7 % for the driver.

Slow replica start-up with the first divider
--------------------------------------------

With an upper divider resistor of 4.3 kohm over 12.3 kohm (67 uA), vb_main came within 1 % of its
final value 83 ns after the enable edge at ss, -40 C, 1.35 V, against 39 ns for the diode replica
(scratch decks on the extracted core under build/, not a project bench). While the replica was
still off, the stack top rose to within 30 mV of the supply, the mirror's output left saturation
and its current fell from 378 to 145 uA, so the centre tap charged through the upper resistor alone.
A diode clamp from the stack top to vb_main (79 to 84 ns) and a 1.8 pF MIM across the upper
resistor (95 ns) did not help. An upper resistor of 1.5 kohm gave 41 ns on the tracking bench.

Driver overstress while the supply rises
----------------------------------------

The peak bench with its power-up state (the drive present while vdd is off, then vdd rising in
10 ns with en following it) gave vgd_driver = vmax_1v8 = 2.156 V at 31.1 ns on the previous circuits
(``signoff sim signoff/igloo_drive.toml peak --corner ff --at vdd=1.65 --at temp=-40``). With en
following the supply, en_b never rose, so the gate short opened as the supply came up, while vb_drv
sat at 0.19 to 0.23 V from 30 to 45 ns because the mirror gate had followed vdd to 1.21 V and M2 then
slewed it down. The short is now released by bias_ready, a comparator in igd_bias that rises when a
copy of two driver-replica fingers on vb_drv outruns a fraction of the mirror current. The same run
then gave 1.715 V after the power-up release.

Floating nodes between the mirror and its switches
--------------------------------------------------

Once en low held the mirror gate at vdd, mirror_drv and mirror_main sat between an off mirror pfet
and its off switch, and the supply kick at the disable edge and the rising mirror gate pushed them to
1.9516 V at 149 ns, so the switch M8 saw 1.95 V (the peak bench at ff, 1.65 V, -40 C on an
intermediate circuit). Three small pfets (M21 to M23) now hold those nodes at vdd while en is low.
On the same intermediate circuit a series stack on the short's release path took 1.908 V across one
device at the disable edge, so the release is a single nfet on bias_ready, which en low holds low.

Bias-ready comparator on the wrong net after the merge
------------------------------------------------------

Once the replica tracking and the bias-ready comparator were joined, the peak bench gave
vgd_driver = 1.889 V at ss, 1.65 V, -40 C at 169.9 ns, 20 ns after the enable edge
(``signoff sim signoff/igloo_drive.toml peak --corner ff,ss --at vdd=1.65 --at temp=-40``). bias_ready
rose 2 ns after the mirror started, with vb_drv at 0.62 V of its final 0.84 V and ct_drv at 0.15 V,
so the short opened on gates that were still far below their bias. The comparator's gate had been
drawn on igd_bias's port ib_drv, which had been the driver bias node and now is the top of the
replica stack, near the supply during start-up. The gate is now on vb_drv, and the same run gave
1.698 V.

Bias start-up delayed by the disable switches
---------------------------------------------

With iref shunted to vss and the mirror gate held at vdd while disabled, the tracking bench gave a
start-up of 52.9 ns at ss, -40 C against the 45 ns of bias_startup (``signoff sim
signoff/igloo_drive.toml tracking --corner tt,ss,ff --samples 0``), and the drive benches at ss
missed spur_lp (-34.4 dBc at -40 C, 1.35 V), spur_cm_hp (-38.1 dBV) and spur_cm_lp (-37.2 dBV)
because the bias still moved inside their windows (``signoff sim signoff/igloo_drive.toml drive_lp
drive_hp --corner ss --samples 0``). The waveforms showed iref recharging its 0.7 pF from vss in
about 15 ns and the mirror gate falling from vdd for 11 ns before the mirror conducted, since at ss,
-40 C, 1.35 V the mirror runs with its gate near 0.2 V. Three changes were tried on copies, each with
the tracking bench at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Change
     - Start-up at ss
     - Main pair's change over supply at ss, -40 C
   * - M1 and M2 at 4 um in place of 8 um
     - 51.0 ns
     - 14.2 %
   * - M1 and M2 at 1 um long
     - 51.3 ns
     - 10.5 %
   * - pull-down on the mirror gate 2 and 3 times wider
     - 54.5 and 62.6 ns
     - 9.0 %
   * - M2's drain opened by a switch while disabled, so iref stays on its diode
     - 48.6 ns
     - 11.7 %
   * - as the last, with a 1 uA sink from iref that holds the mirror gate a subthreshold gate voltage
       below vdd while disabled, and the switch at 16 um
     - 41.1 ns
     - 9.6 %

The design takes the last. iref now sits at 0.72 to 0.80 V with its 20 uA while disabled, drawn from
the reference source and not from vdd, and the vdd pin draws about 1 uA. The same drive run at ss
then met every spur row, the worst being spur_lp at -47.3 dBc and spur_cm_lp at -45.8 dBV.

NAND stack pulled below ground when en and mode fall together
-------------------------------------------------------------

The peak bench never dropped en and mode at the same instant. With mode falling at the disable edge
from high power, ``signoff sim signoff/igloo_drive.toml peak --corner ff,tt,ss --at vdd=1.65 --at
temp=-40`` on a copy gave vmax_1v8 = 2.079 V at ff, across M5 of igd_enable's NAND (aux_off to
nand_stack). Both stack devices opened within the same 100 ps, their gate overlap pulled the bare
node between them to -0.31 V, and aux_off rose with the supply kick of the disable edge to 1.79 V. A
MIM of about 130 fF now holds nand_stack, and the same run gave 1.864 V at ff with the driver as the
worst device. The peak bench now drops mode with en at its disable edge.

Amplifier unstable in its package
---------------------------------

With the package model in place, ``signoff sim signoff/igloo_drive.toml sparam --corner tt,ss,ff
--at vdd=1.35,1.65 --at temp=-40,85 --samples 0`` gave a least K of 0.215 in high-power mode at ff,
1.65 V, -40 C (at 2.19 GHz), 0.815 at tt and 0.977 at ss, all at lgnd = 0.1 nH, although T1's
primary already returned through rf_in_ret. A seven-port characterisation of the chip in scratch
decks reproduced the bench's K to three digits and found the path: the rf_in pad's 0.2 pF to chip vss
put the ground bounce of the output current onto the input. With that pad taken out, S12 at 2.4 GHz
at ff, -40 C, 1.65 V and lgnd = 0.3 nH fell from -47.3 to -78.2 dB. The rf_in pad now sits over a
shield tied to rf_in_ret, with an estimated 20 fF from its edge to the substrate, and K then stayed
above 1 at both ground inductances.

Input match against flatness at ss
----------------------------------

The first input matches put the absorbing resistance at the driver's gates alone. Three were
recorded with the sparam bench at tt, ss and ff (extracted core).

.. list-table::
   :header-rows: 1

   * - Match
     - Worst S11, 2.4 to 2.5 GHz
     - flat_hp and flat_lp at ss, -40 C, 1.65 V
   * - T1 3.0 and 9.83 nH, gate tuning 11.92 um, gate shunt 376 ohm
     - -10.70 dB
     - 4.40 and 3.63 dB
   * - as above with the drain shunt at 237 ohm and the neutralisation MIMs at 45 fF
     - -10.74 dB
     - 4.32 and 3.56 dB
   * - T1 2.56 and 11.81 nH, gate tuning 64 fF, gate shunt 582 ohm, drain shunt 217 ohm
     - -4.68 dB
     - 2.76 and 2.77 dB

A stage-by-stage .ac of the first showed why. Its gate swing per volt of source was flat within
0.3 dB from 2.2 to 2.7 GHz, where the unmatched design's rose by 1.8 dB, while the driver's gain
falls by 4.1 dB and the output stage's by 2.3 dB across the band and only T2's step-up rises. A match
made at the gates therefore loses the rise that holds flat_hp at ss. The design now puts a 133 ohm
res_high_po across T1's primary as well (T1 3.95 and 11.98 nH, gate tuning about 150 fF, gate shunt
1.26 kohm, drain shunt 212 ohm). On the circuits as committed, ``signoff sim signoff/igloo_drive.toml
sparam --corner tt,ss,ff --samples 0`` gave a worst S11 of -10.98 dB, flat_hp 2.83 dB, flat_lp
2.78 dB, gain_lp 14.50 dB and a least K of 4.75 at lgnd = 0.3 nH, and the peak bench gave a driver
gate swing of 0.691 V at ff, 1.65 V, -40 C.

Flatness lost when the driver was drawn
---------------------------------------

With igd_driver drawn and extracted, ``signoff sim signoff/igloo_drive.toml sparam --corner
tt,ss,ff --at lgnd=0.1n --samples 0`` gave flat_hp = 3.23 dB at ss, 1.35 V, -40 C against the 3 dB
row, where the CI run with the driver's schematic and its 20 fF wire-load estimates gave 2.83 dB.
Magic's extraction puts about 74 fF of wiring on each gate and 56 fF on each drain, so T1's
secondary and T2's primary resonate lower. S21 at that point rose by 0.86 dB at 2.2 GHz, 0.72 dB at
its peak, which moved from 2.38 to 2.36 GHz, and only 0.30 dB at 2.7 GHz. Gain rose about 0.75 dB
and S11 improved by about 2 dB at every corner.

Three attempts were recorded on copies of the extracted driver with the same bench. Smaller tuning
MIMs alone (gate tuning from 8.55 to 7.6 or 8.0 um, drain tuning from 3.95 to 3.4 or 3.0 um) brought
flat_hp at ss, -40 C to 2.99 to 3.14 dB, and the gate tuning cost S11 up to 1.7 dB. A shorter drain
shunt alone (2.2 or 2.0 um instead of 2.45 um) gave 3.01 to 3.11 dB. A grid of both at ss, 1.35 V,
-40 C then gave 2.65 to 2.87 dB, and the full sweep of the three best chose the gate tuning at 8 um,
the drain tuning at 2.5 um and the drain shunt at 2.2 um, which spends the extra gain on flatness
and keeps the gain margin where it was. Redrawn with those sizes, the same sweep gives flat_hp
2.82 dB (ss, 1.35 V, -40 C), flat_lp 2.72 dB (ff, 1.65 V, -40 C), gain_lp 14.51 dB (ff, 1.35 V, 85 C)
and a worst S11 of -11.55 dB (ss, 1.65 V, 85 C), with igd_core and igd_driver extracted and the
other two cells from their schematics.

Schematic copies reading low against the drawn driver
-----------------------------------------------------

With igd_driver drawn, the model bench at ss (``signoff sim signoff/igloo_drive.toml model --corner
ss``) gave err_lp_db = 0.42 dB against the 0.5 dB row, where the CI run before the driver was drawn
gave 0.28 dB. The sparam and sparam_sch benches at ss, 1.35 V, -40 C put the renamed schematic
copies 0.38 dB below the extracted cells in small-signal gain. The schematic wrote the driver's
replica as one device of four fingers (W 18 um, nf 4), while the layout draws four single fingers,
which the merged extraction writes as one finger repeated by m. The kit's model biases the two forms
differently, as it did for the core's replicas (entry above), so the copies ran the driver at a
lower current than the extracted cell. The replica is now one 4.5 um finger repeated by mult, and
the copies carry the drawn driver's wire loads (spice/igd_driver_wires.spice), which cut the gain
difference at that point to 0.27 dB.

Start-up slowed by the drawn bias and driver
--------------------------------------------

With all four cells drawn, ``signoff sim signoff/igloo_drive.toml tracking --corner ss,ff --samples
0`` gave bias_startup = 45.98 ns at ss, 1.35 V, -40 C against the 45 ns row (the drawn bias with the
driver's schematic gave 44.38 ns, and the layout of igd_bias had already been trimmed from 46.73 ns
by shortening the tracks of the comparator and the mirror gate). The waveform showed why. The
start-up pull-down holds the mirror gate low until bias_ready rises, and the comparator's own
reference units are mirror units, so while the mirror is boosted the comparator trips late: at that
point bias_ready rose at 34 ns with vb_drv at 0.91 V, 6 % above its final 0.857 V, and vb_drv then
took 12 ns to fall within 1 %. Fewer reference units make the comparator trip before the overshoot.
On copies of the extracted cells at the same point, 13, 12, 11 and 10 units (against 14) gave 44.63,
43.43, 42.28 and 41.18 ns, and 8 gave 39.08 ns. The mirror array of igd_bias is drawn in three equal rows, so
its unit count must be a multiple of three, and of these counts only 8 gives one (231 units). The
design takes 8, so bias_ready now rises at 0.38 of M15's final current where it rose at 0.56, and the
layout script stops with an error on a count that does not fill its rows.
