Layout of the resistor array
============================

Placement
---------

The twelve resistors of ``spice/dolf_resistors.sp`` are drawn as 48 unit fingers (W = 2.405 um, L = 8 um) in twelve
rows of four, inside a p tap guard ring on VSS. Each resistor half takes two rows, so every row holds exactly one resistor
half. Its A fingers come first and its B fingers follow on the same diffusion, sharing one source/drain strip, so the A
and B devices of a resistor sit side by side. Even strips are X and odd strips are the resistor's other terminal (IN,
OUT or S). The upper row of a half carries three A fingers and one B finger, and the lower row two of each.

A row's A gates are joined by a poly bar on one side and its B gates by a bar on the other side. Rows are placed in
pairs whose B bars face each other across a shared B channel, and a p tap strip runs across every A channel, 1.37 um
from the diffusion on both sides. Every row therefore sees a tap across its A channel and a row of the other half
across its B channel, at the same distance. Each row ends in a shorted dummy finger at both ends, 0.3 um from the
active diffusion, with its gate, source and drain tied to the ring. The tap strips also keep every n diffusion within
15 um of a p tap licon, which Magic's full deck checks (LU.2) and which the ring alone does not give in the middle of a
52 um row.

The rows form three blocks of two pairs, one block for each resistor. Both halves of a resistor are in its block.

.. list-table::
   :header-rows: 1

   * - Block (top to bottom)
     - Resistor
     - Row halves (top to bottom)
     - p terminal
     - n terminal
   * - 1
     - R2
     - p n n p
     - OUTN
     - OUTP
   * - 2
     - R1
     - p n n p
     - INP
     - INN
   * - 3
     - R3
     - n p p n
     - SP
     - SN

R2 and R3 are kept apart by R1, so OUTN and SP never run side by side. The bottom block is flipped to n p p n so that
each half has one row at an end of the array (see the last failure below).

Matching
--------

A p row and the n row paired with it have the same split, so the p and n fingers of every device lie at the same x
positions. In y, each half of a block occupies rows that are symmetric about the block's centre, so the full resistor
(A and B on together) has its p and n centroids on top of each other. The A device alone has its p and n centroids
0.76 um apart and the B device alone 1.26 um apart, with the opposite sign in R3. These residuals are set by the odd
finger counts (5 and 3), which cannot be split evenly between two rows.

All twelve rows have the same length, dummies and neighbours, and each of the two splits appears once in every
resistor half, so the three resistors of a half see the same surroundings. The only difference between rows is the one tap strip at each end of the array, which is the
guard ring rather than a tap shared with another pair.

Wiring
------

Each row has two m2 tracks over its diffusion, the X track on the A side and the terminal track on the B side. Both
cross the full row, so a p row and its n partner are mirror images and couple to the same gates. The p tracks leave to
the left and the n tracks to the right. Outside the ring, an m3 bus collects X on each side and runs up to the top edge,
and one m3 collector per block carries the terminal net to the cell's side edge. The two collectors of a block span the
same rows, although the inner half needs less, to keep the halves equal.

VGA and VGB each rise on a via stack from the middle of one finger in every bar and run straight up on m4 over that
column of fingers (finger 1 for VGA, finger 3 for VGB, counted from 0 at the left), which carries the same gate in every
row. The trunks cross the tracks at right angles and have no grounded metal beside them.

The cell is 57.59 um by 56.68 um (3263.9 um2). Coordinates below are in the cell's own frame, whose origin is the inner
lower left corner of the guard ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, OUTN, SP
     - m3
     - left edge, x = -2.69 to -2.29, y = 21.335 to 33.635, 39.755 to 52.055 and 2.915 to 15.215
   * - INN, OUTP, SN
     - m3
     - right edge, x = 54.50 to 54.90, same y as the p ports
   * - XP, XN
     - m3
     - top edge (y = 56.26), x = -1.49 to -1.09 and 53.30 to 53.70
   * - VGA, VGB
     - m4
     - top edge, x = 21.61 to 22.31 and 38.19 to 38.89
   * - VSS
     - m1
     - guard ring, pin on its bottom side

Parasitic budgets
-----------------

Figures are the sums of the Cw lines in ``build/extracted/dolf_resistors.spice``, written by
``signoff extract signoff/dolf_resistors.toml dolf_resistors``.

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Budget
     - Extracted
   * - VGA, in all
     - 300 fF
     - 99.0 fF (65.5 fF of it to VSS)
   * - VGB, in all
     - 300 fF
     - 54.0 fF (33.2 fF of it to VSS)
   * - XP, in all
     - 180 fF
     - 46.9 fF
   * - XN, in all
     - 180 fF
     - 46.9 fF
   * - OUTN to SP, OUTP to SN
     - 60 fF each
     - no Cw line
   * - OUTP to SP, OUTN to SN
     - small
     - no Cw line

Every IN, OUT and S net has 14.6 fF in all. The halves agree to within 0.12 fF on every coupling to VSS, VGA and VGB. The
pairs that face each other across a B channel (INP to INN, OUTP to OUTN, SP to SN) have 1.32 fF each, and XP to XN is
0.58 fF.

Design failures
---------------

Via stacks below the m3 minimum area
   The first cut failed KLayout's m3.6 and Magic's met3.6 on every gate via stack. A 0.4 um wide stack leaves an m3
   landing of 0.4 by 0.38 um (0.152 um2) against 0.24 um2. The stacks were widened to 0.7 um (0.266 um2).

Gate coupling that differed between the halves
   With the gate lines run along the channels to trunks outside the ring and each track stopped at its last strip, INP
   had 0.92 fF to VGB and INN 1.98 fF. The p tracks covered the A fingers, the n tracks the B fingers, and each gate line
   ran beside the tracks of one half only. Running every track across the whole row left 1.59 fF against 1.98 fF. With
   the trunks moved over fingers 1 and 3, the figures became 1.93 fF and 1.94 fF (2.53 fF and 2.54 fF to VGA).

X capacitance that differed between the halves
   With taps only between blocks, XP had 46.5 fF and XN 42.5 fF (17.5 and 13.7 fF to VSS). Every p row then had its X
   track facing a tap, while the n rows faced each other, and the n collectors were shorter than the p ones. A tap strip
   across every A channel and collectors of equal length left 47.1 fF against 45.8 fF. The rest came from the two rows
   at the ends of the array, both p, whose X tracks face the ring with no row beyond it. A copy mirrored in x gave the
   same figures, so the cause lies in the geometry and not in the side. Flipping the bottom block to n p p n gave each
   half one end row, for 46.9 fF each.
