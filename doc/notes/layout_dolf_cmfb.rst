Layout of the common-mode feedback
==================================

Floorplan
---------

dolf_cmfb is 79.24 um wide and 81.95 um tall. Most of it is mirror-symmetric about the vertical centre line, with
the OUTP and INP side on the left. The enable inverter, xjoin and the TRIMB column exist only on the right, and the
two halves join TRIM differently.

The four lvt wells form the top band, slow pairs outside and fast pairs inside, 1.27 um apart. Above them run the
INP or INN track (m2) and the OUTP or OUTN track (m1), and above those the preset switches sit over the inner ends
of the slow pairs. ENB crosses the top of the cell on m4, from the left preset gate past the right one to a column
that takes it down to the inverter. Under each fast well is a VDD well that holds that side's fast and slow tails.
The NMOS column between the two VDD wells holds xdiode and xload on one diffusion, with xsteal below them as a single
16 um finger. Under that column is the current mirror, then an m4 trim bus, and the two 39 x 39 um capacitors side
by side across the full width at the bottom. xcinta (TRIM) is on the left and xcintb (TRIMB) on the right. Their
bottom plates are one m3 shape on VSS.

The fast sense drains drop to a CMC track under the fast wells, and the fast reference drains drop to a DUMP track
0.95 um below it, centre to centre. The slow sense drains (MIRROR) run down their columns to the mirror's diode
drains. TRIM is gathered on the trim bus. Both slow reference drains reach it through an m1 column and an m1 to m4
stack, and the mirror outputs reach it through stacks inside the mirror row. The left column and the outer left
mirror output also land on the xcinta plate. xpreseta's drain joins the left slow reference drains in m2. xpresetb's
drain runs outward in m2 to a column at the right edge, which carries TRIMB down to the xcintb plate.

The inverter and xjoin sit under the right slow pair, between its MIRROR and TRIM columns. xinvp has its own well,
tapped to VDD, and VDD reaches it on the right-hand VDD track. The two inverter gates share one contacted bar, where
ENB arrives in m4. xjoin takes TRIM from the right TRIM column and TRIMB from the right-edge column, and EN joins
it to the inverter in m2.

=======  =====  ===========  ===========================================
Port     Layer  Edge         Pin centre from the lower left corner (um)
=======  =====  ===========  ===========================================
ENB      m1     top          (19.565, 81.75)
OUTP     m1     top          (29.12, 81.75)
INP      m2     top          (31.12, 81.75)
CMC      m2     top          (39.62, 81.75)
INN      m2     top          (48.12, 81.75)
OUTN     m1     top          (50.12, 81.75)
VSS      m3     left         (0.335, 81.26)
VDD      m2     left         (0.2, 64.92)
PBIAS    m2     left         (0.2, 63.6)
=======  =====  ===========  ===========================================

VSS is carried by the bottom plate and by m3 rails that rise up both sides to the preset taps. The VSS pin is at
the top of the left rail. The mirror end taps drop to the bottom plate in m3, and the substrate tap of the inverter
and xjoin runs to the right rail in m3. Only VSS touches p taps. These are the taps on both sides of the NMOS
column, a U-shaped tap around the mirror, one tap beside each preset and one over the inverter and xjoin.

Matching
--------

Each pair is one ABBA row of four fingers in its own well. The reference fingers (gates on INP or INN) are on the
outside and the two sense fingers are inside, so the sense drain is a single middle strip. The slow rows have
fingers of w = 4 um and l = 4 um, so each slow device is two fingers, as in the schematic. Both ends of a row are
reference drains, so the end dummies cannot share the diffusion. Each dummy is one finger of the row's own length
on its own diffusion 0.27 um away, with its gate, strips and well on the pair's common source, and LVS drops it.
Every lvt well has an n tap at each end, tied to its common source (TA, TB, SA or SB). The right half is the left
half reflected, so the two fast pairs are alike and so are the two slow pairs.

The mirror is one row of eight fingers (w = 8 um, l = 4 um) with all gates on one bar, in the order xmirout,
xmirror, xmirror, xmirout, xmirout, xmirror, xmirror, xmirout. The xmirout drains (TRIM) are strips 0, 4 and 8,
and the xmirror drains (MIRROR) are strips 2 and 6, which are tied to the bar. The two devices share one centroid
on the centre line. There is an l = 4 um dummy at each end on VSS. xdiode and xload are side by side on one
diffusion and share a VSS strip. Their gate bars are on opposite sides because the npc of adjacent bars would be
closer than 0.27 um. xsteal's drain is in line with the diode's drain, directly below it, and its gate bar is fed
from the middle mirror output underneath. The tails are not interdigitated. xtail1 and xstail1 are side by side in
the left VDD well, and the right well is their mirror image.

The two capacitors, xpreseta and xpresetb are mirror images. Each preset source sits on the end of its output track,
so OUTP and OUTN see the same switch and wiring.

The middle drain strips of the four pairs and the xsteal drain strip stay on li, with m1 and mcon only at the end
where they are contacted. This removes the m1 that ran beside the gate and source strips. The li (12.8 ohm/sq) is
about 300 ohm end to end on a 4 um strip and 1.2 kohm on the 16 um xsteal strip. The extraction holds capacitance
only, so the benches do not see this resistance.

Parasitics
----------

Each net on the CMC, output and input pins has a 10 fF budget for this cell's wiring. CMC sets a pole of the
common-mode loop, so it is kept as small as possible. Coupling between a filter input and its output bypasses the
filter, so it has a budget of 1 fF of its own. The figures are the sums of the Cw lines in
build/extracted/dolf_cmfb.spice.

============  ==========  =========  ==========================================================
Net           Budget      Extracted  Largest parts (fF)
============  ==========  =========  ==========================================================
CMC           10 fF       6.47 fF    VSS 2.80, TA 0.86, TB 0.76, TRIM 0.70, DUMP 0.69
OUTP          10 fF       8.19 fF    VSS 3.92, SA 1.63, INP 0.81, TA 0.52, TRIM 0.44
OUTN          10 fF       8.28 fF    VSS 3.92, SB 1.63, INN 0.81, TB 0.52, MIRROR 0.44
INP           10 fF       9.08 fF    VSS 3.52, SA 1.87, TRIM 1.70, OUTP 0.81, TA 0.59
INN           10 fF       9.18 fF    VSS 3.54, SB 1.88, TRIM 1.40, OUTN 0.81, TB 0.59
OUTP to INP   1 fF        0.81 fF
OUTN to INN   1 fF        0.81 fF
TRIM          none        168 fF     VSS 151, MIRROR 4.39, TRIMB 3.40, SA 2.20, SB 2.15
TRIMB         none        144 fF     VSS 139, TRIM 3.40, SB 0.35
============  ==========  =========  ==========================================================

The l = 4 um slow rows set most of the input and output figures. The IN track runs about 27 um and the OUT track
about 15 um over the substrate, and the slow gates and bars are twice as long as in the earlier drawing. Most of CMC
now lies in the devices: the fast sense drains between their common-source strips, the xsteal drain beside its TRIM
gate, and the diode's gate bar. The CMC to DUMP coupling counts about twice in the common-mode loop because DUMP
swings against CMC. With this extraction the cmfb_bandwidth spec gives 194.7 MHz at ss_hot against its 50 MHz
minimum.

Most of the TRIM and TRIMB figures is the m4 top plate over the m3 bottom plate, in parallel with the 3 pF MIM
device, which is harmless.

Design failures
---------------

=================================  ====================================================  ================================
Failure                            Cause                                                 Fix
=================================  ====================================================  ================================
m1.2 and met1.2 spacing errors,    The m1 drops started at the diffusion edge, but       Every drop overlaps its strip
and LVS found CMC without the      devices.mos ends each strip's m1 0.02 um inside the   by 0.1 um.
two fast sense drains              diffusion, so each drop left a 0.02 um gap.
nsdm.1 at the inverter and         The nsdm of xinvn and xjoin were 0.25 um apart.       One nsdm covers both devices.
xjoin
OUTP to INP at 1.01 fF, over its   The longer slow rows lengthened the run of the OUT    The OUT track was raised from
budget                             track beside the IN track from about 11 um to         1.75 to 2.35 um, the OUTP pin
                                   15 um.                                                moved 2 um from INP, and both
                                                                                         tracks narrowed to 0.14 um.
m2.1 and met2.1 at the ends of     The reference gate stubs (0.2 um) ended at the        The stubs run to the track's top
the 0.14 um IN track               centre of the narrower track and left 0.07 um         edge, and the track ends at the
                                   steps.                                                stubs' outer edges.
CMC at 8.88 fF                     The 16 um xsteal drain strip had full-length m1       The pair sense drains and the
                                   beside its source and gate.                           xsteal drain stay on li, which
                                                                                         gave 6.47 fF.
=================================  ====================================================  ================================
