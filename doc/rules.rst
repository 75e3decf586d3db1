Rule study: TAP.a, CRIT.a and COL.a
====================================

This note derives the spacing of critical nodes CRIT.a and the collinear margin COL.a from the charge that
an ion track frees, a collection depth, a design LET and the least critical charge that our own runs
measure, and explains why the tap distance TAP.a keeps its stated value. Every input is a row of
``rules/rule_table.toml``, and the derived rows name them. ``pulse_warden/rules.py`` recomputes every derived
value, and the table fails to load where a value differs from its recomputation or is looser than the stated
one. The figures below are those of ``doc/reports/rule_study.md``, which ``make rule-study`` writes from the
committed critical-charge report ``doc/reports/qcrit.md``, the rule table and the taps deck on hlib's GDS,
and which signoff's rebuilt check holds equal to a fresh run.

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - input (row)
     - value
     - source
   * - charge per micron of track per unit LET (LET.q)
     - 0.0108 pC/um per MeV cm2/mg
     - Derived from 3.6 eV per electron-hole pair, 2.42 g/cm3 and 1.60e-7 pC per electron, as the Temporally
       Redundant Latch report derives it in section II (it rounds to 0.011).
   * - collection depth h (DEPTH.c)
     - 2 um
     - Temporally Redundant Latch report, section II: a critical charge of 1 pC corresponds to an LET of
       about 50 MeV cm2/mg and a collection depth of 2 microns.
   * - design LET (LET.design)
     - 37 MeV cm2/mg
     - Stated by us: the LET up to which one track must not defeat a voted group. It lies far above the
       threshold LET of every cell below, and the derived limits hardly depend on it (see Sensitivity).
   * - steepest track that CRIT.a guards (ANGLE.max)
     - 60 degrees from the die's normal
     - Stated by us, the steepest incidence of the heavy-ion tests in SEU Performance of TAG Based Flip
       Flops, Test Procedure and Data, Table 1.
   * - least critical charge of hlib at ss (QCRIT.least)
     - 10.10 fC (HTAG2_X1, node Y)
     - ``doc/reports/qcrit.md``, the least figure over every node, input vector and held case of hlib's cells
       with logic at 1.08 V and 125 C, here the transition gate's output floating at 0. ``make rule-study`` stops while the table and the report differ, when
       the report or a cell is missing, or when a node upsets below the bracket's 0.5 fC. A node that does
       not upset up to 200 fC is left out of a cell's least figure.

Threshold LET of each cell
--------------------------

A track square to the die frees LET.q x LET of charge per micron, so it frees a cell's critical charge Qc
within the collection depth at the threshold LET

   LET_th = Qc / (LET.q x h).

For HTAG2_X1 at ss, 0.01010 pC / (0.0108 pC/um x 2 um) = 0.47 MeV cm2/mg. The table gives each cell's least
node and whether the strike removed charge from a node at 1, which an NMOS drain collects, or added it to a
node at 0, which a PMOS drain collects.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - cell
     - tt: least Qc (node), LET_th
     - ss: least Qc (node), LET_th
   * - HINV_X1
     - 31.48 fC (Y, removed), 1.46
     - 21.55 fC (Y, removed), 1.00
   * - HBUF_X2
     - 33.18 fC (net1, removed), 1.54
     - 23.56 fC (net1, removed), 1.09
   * - HMAJ3_X1
     - 36.65 fC (xn, removed), 1.70
     - 25.71 fC (X, added), 1.19
   * - HNAND2_X1
     - 29.52 fC (Y, added), 1.37
     - 20.10 fC (Y, added), 0.93
   * - HNOR2_X1
     - 22.95 fC (Y, removed), 1.06
     - 16.50 fC (Y, removed), 0.76
   * - HAOI21_X1
     - 23.91 fC (Y, removed), 1.11
     - 17.14 fC (Y, removed), 0.79
   * - HINV_X4
     - 87.14 fC (Y, removed), 4.03
     - 55.97 fC (Y, removed), 2.59
   * - TIEHI
     - 33.77 fC (HI, removed), 1.56
     - 23.59 fC (HI, removed), 1.09
   * - TIELO
     - 64.28 fC (LO, added), 2.98
     - 40.51 fC (LO, added), 1.88
   * - HTAG2_X1
     - 11.92 fC (Y, added), 0.55
     - 10.10 fC (Y, added), 0.47
   * - sg13g2_inv_1
     - 26.57 fC (Y, removed), 1.23
     - 18.48 fC (Y, removed), 0.86
   * - sg13g2_buf_2
     - 25.35 fC (net1, removed), 1.17
     - 18.25 fC (net1, removed), 0.84
   * - sg13g2_nand2_1
     - 23.50 fC (Y, added), 1.09
     - 16.46 fC (Y, added), 0.76
   * - sg13g2_nor2_1
     - 19.95 fC (Y, removed), 0.92
     - 14.47 fC (Y, removed), 0.67
   * - sg13g2_a21oi_1
     - 19.95 fC (Y, removed), 0.92
     - 14.53 fC (Y, removed), 0.67
   * - sg13g2_inv_4
     - 69.76 fC (Y, removed), 3.23
     - 45.67 fC (Y, removed), 2.11
   * - sg13g2_tiehi
     - 26.41 fC (L_HI, removed), 1.22
     - 18.20 fC (L_HI, removed), 0.84
   * - sg13g2_tielo
     - 35.18 fC (L_LO, added), 1.63
     - 22.91 fC (L_LO, added), 1.06

Section II of the report puts the collection depth of a PMOS drain at about half the well depth, so for the
nodes marked "added" the same 2 um understates the threshold LET, by up to a factor of 2 for a well about 2 um
deep. The least figure of hlib, HTAG2_X1's output floating at 0, is collected by a PMOS drain, so a shallower
depth would raise its threshold LET. The derived limits keep the 2 um, which gives the larger collection radius.

The least node of every single-drive cell of hlib and of the kit upsets at about 1 MeV cm2/mg, as the report's
section II foresees for 0.18 micron designs ("no higher than 1 MeV-cm2/mg"), and the four-finger inverters
and TIELO's two-finger output at 2 to 4. At the design LET every one of them upsets, so hlib's
hardness rests on redundancy: one track must not upset two copies of a voted group (CRIT.a), nor all three
copies of a triplicated one along a line (COL.a).

The collection model
--------------------

A junction, taken as a point on the surface, collects all the charge that a track frees within a hemisphere
of radius h around it. A node upsets when the length of track inside its hemisphere frees Qc. At the design
LET that length, the critical track, is

   l_c = Qc / (LET.q x LET_design) = 0.01010 / (0.0108 x 37) = 0.0253 um.

A track square to the die at a distance r from the junction runs inside the hemisphere from the surface down
to sqrt(h^2 - r^2), so it upsets the node from up to the collection radius

   r_c = sqrt(h^2 - l_c^2) = sqrt(4 - 0.0253^2) = 1.9998 um.

The model is generous to the strike where it counts: the whole charge within the hemisphere goes to one
node, and no other junction, well or recombination takes any of it. It leaves out charge that diffuses from
below the collection depth, which the report's section VII.B says falls off rapidly with distance.

CRIT.a: spacing of critical nodes
---------------------------------

A track that enters the die within r_c of the first junction and leans at an angle theta from the normal
toward the second passes within (distance from its entry point) x cos(theta) of it. It therefore upsets both
junctions up to a spacing of

   r_c x (1 + 1 / cos(theta)),

which is 2 r_c for a track square to the die. A track closer to the die's plane can reach two junctions at any
spacing, so no spacing guards every angle. CRIT.a guards tracks up to ANGLE.max, 60 degrees:

   CRIT.a derived = 1.9998 x (1 + 2) = 5.9995 um, rounded up to the 5 nm grid: 6.000 um.

A least spacing is rounded up, so the rounding never loosens it. This tightens the stated 2.0 um, which took a
track square to the die through one junction and the other within the depth, and so CRIT.a is now 6.0 um. The
stated 2.0 um stays in the table as ``stated``, and the table refuses a value other than the tighter of the two.
Tracks beyond 60 degrees must line up with two junctions in azimuth as well, and the report's section VII.A
treats such strikes as a geometrical cross section that falls with the junctions' facing areas.

COL.a: collinear nodes
----------------------

A track grazing the die at a distance d from a junction cuts a chord of 2 sqrt(h^2 - d^2) through its
hemisphere, so it upsets the node from up to

   sqrt(h^2 - (l_c / 2)^2) = 2.0000 um, rounded up to the 5 nm grid: 2.000 um,

and a line that passes within that distance of a junction of each of three copies upsets all three. COL.a asks
that every straight line pass farther than the limit from the junctions of at least one copy of a triplicated
group, and the derived 2.0 um tightens the stated 0.5 um. The rule's source is the Temporally Redundant Latch
report, section VII.A: a track at a shallow angle, nearly parallel to the die, can strike several junctions on
its way, the chance is geometrical, and critical nodes are to be placed so that they do not lie on one straight
line. The report gives no margin, and the 0.5 um that the plan stated is now the model's 2.0 um.

TAP.a: tap distance
-------------------

The collection model has no term for a tap: it bounds which junctions a track can upset, not how far the
well's potential moves under the strike current, which is what a tap holds. That would need the well's
resistance and the current's spread, which none of the inputs give, so the study derives no bound on TAP.a and
its stated 1.2 um stands, with its reason in the table. It is the limit that the planted fault tap_distance (a
test cell 1.205 um from its ring) and the deck's tests are built on.

The template's own bound, measured by the taps deck on every hlib cell, lies under it:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - MOS
     - greatest distance to contacted tap
     - cell
   * - NMOS
     - 0.795 um
     - HBUF_X2 (and HMAJ3_X1), hole from y = 0.15 to 1.74 um
   * - PMOS
     - 1.135 um
     - HBUF_X2 (and HMAJ3_X1), hole from y = 2.62 to 4.89 um

The plan estimated about 0.94 um. Both figures are half the height of their ring's hole, because the widest
devices span its middle line, where the ring's lower and upper sides are equally far.

What the tighter limits change
------------------------------

The decks and the block were run again under CRIT.a of 6.0 um and COL.a of 2.0 um (``make block`` and
``make decks``, and CI):

- hlib's cells hold no critical group, so the spacing and collinear decks have nothing to check in them.
- tmr_xor's copy regions are 15.86 um apart at their closest, and no line passes within 6.74 um of all
  three, so the region check before placement passes. On the routed block the spacing deck finds the closest
  junctions of two copies 20.72 um apart and the collinear deck a least margin of 8.04 um, with no finding
  (``make block`` and ``make decks`` of the commit that brought the tie cells into tmr_xor).
- The test layouts of the spacing and collinear decks follow the table: SPACE_INSIDE and SPACE_OUTSIDE lie one
  grid step either side of CRIT.a, COL_INSIDE and COL_OUTSIDE either side of COL.a, and the fault critical_pair
  plants SPACE_INSIDE.
- Release 2's triplicated cells must keep copies 6.0 um apart and off any line within 2.0 um of all three. The
  plan's double-height variant, with group junctions 0.55 um from the shared rail and copies offset by CRIT.a,
  does not meet COL.a as planned, and ``signoff/pending`` says so under its row.

Sensitivity
-----------

The collection radius approaches h once the design LET is a few times the threshold LET: at a design LET of
10 MeV cm2/mg CRIT.a is 5.98 um, at 5 it is 5.93 um, and at the threshold LET itself it is 0. COL.a stays
within 0.01 um of h down to a design LET of about 4. The collection depth and the angle set the limits almost
alone: a deeper collection tightens both in proportion, and ANGLE.max at 45 degrees would give CRIT.a 4.83 um.
