Layout of dolf_opamp
====================

The op-amp is drawn by ``layout/dolf_opamp.py`` as one flat cell of 76.4 x 136.2 um. Every device sits on or
beside the vertical centre line (x = 0). Devices that come in pairs are either interdigitated in one row across
the line or placed as mirror images of each other, with the p half (INP, foldp, firstp, OUTP) on the left. From
the bottom up the cell holds six bands:

1. The tail well on VDD, with xtail as one row of 45 fingers above the VDD rail.
2. The input well on tail, with the two pair rows and the clamp row inside an n tap ring on tail.
3. The folding sinks in two rows and the common-mode control row. They share a p guard ring on VSS with the
   input well.
4. The output drivers in two rows inside their own p tap ring, with the nulling resistors, the power-down
   switches and the NMOS cascodes around them.
5. The upper PMOS well on VDD with the PMOS cascodes, the cascode sources and the loads.
6. The two Miller capacitors side by side.

Placement and matching
----------------------

The input pair is built from two-finger units that share a drain, 42 units in each of two rows. The units of the
upper row alternate between the p and n halves, and the lower row holds the same sequence reversed, so the two
devices share one centroid. Each row has a dummy finger, with every terminal on tail, at both ends. Both rows have
the INP gates on a poly bar above the diffusion and the INN gates on a bar below it. Each gate net therefore has one
bar between the rows and one on the outside. The two INP bars are joined at the left end of the rows and the two INN
bars at the right end. These gates need two bars per row, so ``devices.mos_split`` was added for them. It takes a
gate side (top bar, bottom bar or dummy) for each finger. The clamps share the input well as one interdigitated row
of 16 fingers with NBIAS on a single bar.

Where the two halves share their gate and source (the sinks, the CMC devices, the cascode sources and the loads),
both halves are one diffusion whose drains alternate between the p and n nets. When each half has an odd number of
fingers, the two end strips are drains, one for each half. Either way the row maps onto itself, with p and n
exchanged, when mirrored about the centre line. The NMOS and PMOS cascodes share no diffusion terminal between
halves, so they are drawn as six separate units of one or two fingers in the order p1 n2 p2 n2 p2 n1. Their
centroids are 0.3 um apart. The drivers use the same two-row, reversed-pattern scheme as the input pair, with firstp
on the top bars and firstn on the bottom bars.

Every NMOS row has a p tap strip beside it, or a ring around it, tied to VSS in metal. Only VSS touches p taps.
The pair and clamp strips stay on li, and m1 is drawn only under the bus that each strip joins. Each strip
carries about 5 uA, so the li is adequate. The driver, sink and cascode strips keep full m1.

Routing
-------

Each row is joined by horizontal m2 buses with vias onto its strips. The rows are connected by vertical m3
trunks, which are placed as mirror pairs about the centre line. The zero nodes run on m4 from the resistor heads
to the capacitor top plates.

===========  ==============================  ================================================
Trunk        x of the p side (um)            Joins
===========  ==============================  ================================================
PBIAS        -0.25 to 0.25 (one trunk)       tail bar, cascode source and load bars, pin
NBIAS        -2.8 to -2.3                    clamp bar, sink bars
topp         -3.5 to -2.9                    cascode source drains, PMOS cascode sources
foldp        -5.5 to -4.5                    pair, clamp, sinks, CMC, NMOS cascode sources
firstp       -7.9 to -7.3                    driver gates, resistor, switch, both cascodes
OUTP         -10.6 to -9.6                   drivers, loads, capacitor bottom plate
tail         -13.0 to -12.0                  tail drains, n tap ring, pair and clamp sources
VDD          -37.4 to -36.4                  lower rail, middle tap, upper rail
===========  ==============================  ================================================

The output buses are 0.9 um (drivers) and 1.0 um (loads) of m2, and the output trunks are 1.0 um of m3. The
capacitor bottom plate is the output pin.

Ports
-----

=======  ======  =====  ==================================
Port     Edge    Metal  Place (um)
=======  ======  =====  ==================================
VDD      bottom  m1     x = -10 to 10, rail
PBIAS    bottom  m3     x = -0.25 to 0.25
VSS      both    m2     y = 43.0 to 44.5
INP      left    m2     y = 19.45 to 19.95
INN      right   m2     y = 19.45 to 19.95
CMC      left    m2     y = 49.62 to 49.94
NBIAS    right   m2     y = 41.57 to 41.89
ENB      right   m2     y = 64.15 to 64.47
NCAS     right   m2     y = 68.26 to 68.58
PCAS     right   m2     y = 69.22 to 69.54
OUTP     left    m3     y = 115.5 to 117.5, capacitor plate
OUTN     right   m3     y = 115.5 to 117.5, capacitor plate
=======  ======  =====  ==================================

Parasitics
----------

The figures are wire capacitance from ``signoff extract``, summed over the Cw lines that touch each net. The
INP to OUTN and INN to OUTP bounds come from the plan, because that coupling adds to the 2 pF feedback capacitor.
The other bounds are this layout's own targets, and a bound given for two nets applies to each of them.

================  ===========  ==============  =============================================
Net or pair       Budget (fF)  Extracted (fF)  Largest parts (fF)
================  ===========  ==============  =============================================
INP to OUTN       20           0               none within Magic's coupling halo
INN to OUTP       20           0               none within Magic's coupling halo
INP, INN          100          80.8, 81.3      tail 39.7 and 41.3, INN to INP 18.9
foldp, foldn      150          113.2, 113.5    tail 43.8 and 44.6, foldp to foldn 15.3
firstp, firstn    50           30.0, 30.5      VSS 8.9 and 9.0, firstp to firstn 3.9
CMC               20           12.5            VSS 9.1
OUTP, OUTN        none         205.9, 206.2    zero node 118.4 and 118.2, VSS 35.6 and 35.0
================  ===========  ==============  =============================================

Most of the capacitance from INP and INN to tail is between the gate fingers and the source strips beside them,
so it cannot be reduced further without changing the devices. Note that the 118 fF between each output and its
zero node is not drawn wiring. Magic counts the overlap of the m4 top plate with the m3 bottom plate inside the
capacitor (84 aF/um² over 36.6 x 36.6 um) as well as the capacitor itself, so the extracted netlist has about 4%
more Miller capacitance than the drawn 2.74 pF.

Design failures
---------------

The first DRC run failed on poly and npc spacing between the two input pair rows. The INP bar of the lower row and
the INN bar of the upper row were 0.11 um apart. The tail well top was brought down to its 0.18 um enclosure of
the diffusion, which lowered the input well and the lower row by about 0.2 um. The driver rows were moved
0.05 um further apart for the same npc rule.

Tap strips that met the guard rings and the driver ring were drawn with contact arrays that overlapped,
producing licon and mcon shapes that were not rectangles, and their li ended 0.04 um short of the ring. A joining
tap (``join_tap`` in the script) now keeps its contacts 0.3 um from its ends and draws li and m1 over its whole
length.

Two m1 notches of 0.055 to 0.065 um appeared where a 0.32 um via landing sat on a 0.30 um gate link next to a
bar. The links are now 0.32 um wide, and the firstp and firstn stub overlaps both driver bars. The CMC via landing
came within 0.13 um of the driver ring, and the PBIAS via on the tail bar came within 0.13 um of the guard ring.
The driver block and the guard ring were each moved up 0.05 um. The facing NBIAS bars of the two sink rows, and
the facing PBIAS bars of the cascode sources and the loads, were within the npc spacing. Each pair of bars is one
net, so its npc is merged.

The first clean extraction gave 214 fF on each folding node, of which 116 fF was to tail and 35 fF to the other
folding node. The cause was m2 buses of up to 1.7 um crossing the other nets' m1 strips, and 7 um m1 strips at
0.38 um spacing along the pair. The buses were narrowed to what their current needs (214 to 180 fF). The pair and
clamp strips were then left on li with m1 only at the bus crossings (180 to 113 fF). INN then had 5.2 fF more
than INP, because the lower INN bar ran 0.19 um from the n tap ring for 54 um. The tail well was lowered by
0.5 um, and the two inputs now agree within 0.6%.

``devices.mos`` could not draw the single 0.15 um finger of the power-down switches, because the gate bar was too
short for its licon. It also left a single 0.35 um finger with an m1 bar of 0.0805 um², under the 0.083 um² minimum
area. Its bar is now widened to hold the licon and to meet the li and m1 minimum areas when the fingers are too
short, and rows that were already legal are drawn as before.
