.. =====================================================================
..  layout.rst -- floor plan and matching of the drawn core
.. =====================================================================

SAHRA Core Layout
=================

1. Floor plan
-------------

The core (sahra_core) is 131 um wide and 144 um tall and is drawn in three
bands. The PMOS half of the folded-cascode OTA fills the top band in one
n-well on vdd, the sources in one row on the left and the cascodes in a
row to their right. The NMOS tail and sinks are
stacked at the left of the bottom band and the NMOS cascodes sit to their
right, all on the substrate, which is tapped to vss only. The middle band
holds, from left to right, the OTA input pair, the capacitor array and the
switch column. The summing nodes (sump, summ) join the array to the input
pair on the left and to the top-plate switches just right of the array, and
every clock enters the switch column from the right edge. The OTA outputs
run down the right edge, so the feedback switches, the rf networks and the
output reset lie between the array and the outputs.

The placement is sketched below, with the top of the page at the top of
the core.

::

    +----------------------------------------------------------------+
    | vdd rail, vcasp track                                          |
    | n tap                         |                                |
    | PMOS sources xsrcp/xsrcm,     | PMOS cascodes xcasp/xcasm,     |
    | 1 row of 22 fingers of 34 um, | 1 row of 6 fingers of 39 um,   |
    | 3 islands between n-tap teeth | outputs above                  |
    | foldm and foldp tracks, n tap with the teeth                   |
    +---------+-------------------------+---------------------+---+--+
    |         | dummy ring              | island p rf island m|   |  |
    | input   |  +-------------------+  | output reset        | s |o |
    | pair    |  | Cs and Cf, 4 x 4  |  | top-plate and short | p |u |
    | AB | BA |  | common centroid   |  | CMFB hold           | i |t |
    |         |  +-------------------+  | CMFB sample         | n |p |
    | sump,   |                         | CMFB capacitors     | e |u |
    | summ    |  top plates on met4     |                     | s |t |
    +---------+-------------------------+---------------------+---+s-+
    | vss tap over the sink row                                      |
    | sinks, tail x 2,           | NMOS cascodes xcanp/xcanm,        |
    | vss tap under each row     | 1 row of 6 fingers of 9.1 um,     |
    |                            | outputs and vss tap below         |
    | vss rail, vcasn track  bottom-plate buses down to this edge    |
    +----------------------------------------------------------------+

Every device row has its gates vertical. Straps on met1 join each
diffusion stripe to met2 tracks beside its row, and met3 columns join the
tracks of different rows. The left edge carries the columns of foldp,
foldm, tail and the four bias lines, and the right edge the met3 spines of
the clocks, vcm, vcmbias, voutp, voutm and the switch column's supplies.
The input pair has a vss tap strip above and below its row, both on the
left vss spine.

Each folding node is one met2 track under both PMOS rows, from its left
column to the last cascode source, and that column down to the input
pair. The PMOS cascodes' outputs leave on met2 tracks above their row and
the NMOS cascodes' below theirs, and both pairs reach the met4 output lines
on the right edge. The sink row's two tracks run on to the NMOS cascodes,
whose sources strap up to them. vcasp leaves the cascode gates up the
opening between the PMOS rows and reaches its column
over the upper n tap, and vcasn runs down beside the NMOS cascodes and
along the vss rail to its column.

With 34 um fingers the n taps above and below the sources alone would leave
p diffusion more than 15 um from a tap, which Magic's LU.3 rule forbids, so
n-tap teeth rise from the lower tap strip between the three source islands
and at both ends of each PMOS row. The cascodes stand 5 um taller than the
sources, so the tap strip over the sources reaches the vdd rail by three
met1 risers instead of a line across the cascodes. The top band starts high enough for its
n-well to keep 4.5 um from the deep n-well of the switch islands (nwell.7).

The summing nodes run on met4 in the array. Beside each side of the array
every summing node has a vertical spine, on met3 next to the array and on
met4 further out (summ then sump on the left, sump then summ on the
right). The left spines reach the input pair's gate landings on met2 and
the right spines reach the top-plate switches, where a vcm track lies
between the sump and summ tracks. Every clock runs from its spine only as
far as the gates it drives, and the gate bars of the top-plate switches
lie outside the rows that the summing straps join, so no clock crosses a
summing node.

The feedback switches and the rf replicas of each side sit in a deep
n-well island (dnwell with an n-well ring 0.4 um outside and 1.03 um
inside its edge). The NMOS devices are in the island's isolated p-well and
the PMOS devices in the ring's widened top, and both wells are tapped to
the island's node (fbp or fbm), so one island serves the four sahra_tgb
units of its side. In the extracted netlist every body of an island is on
fbp or fbm.

2. Matching
-----------

The matched groups are drawn as listed below. A dummy whose gate shares
diffusion with a row is tied to that diffusion's net on all three
terminals, because netgen keeps a dummy held off between two stripes of
one net as a device. The input pair's dummies abut its islands, so every
finger of xinp and xinm has 1.22 um of diffusion on one side and 2.08 um
on the other, and each folding node carries two of them. The dummies of
the PMOS sources and of both cascode rows sit on their own diffusion, tied
to the rail, so that they load neither the folding nodes nor the sinks.
The ad and pd of xinp and xinm count all four stripes of their folding
node in the row (15.98 um2 each), the dummies' outer stripes included. The
ad, as, pd and ps of the PMOS sources and of both cascode pairs are those
of their drawn stripes, a stripe shared by a p and an m finger counting
half to each.

+-----------------------------+----------------------------------------------+
| Group                       | Drawn as                                     |
+=============================+==============================================+
| OTA input pair              | two mirrored islands, foldm A tail B foldp   |
|                             | and foldp B tail A foldm, two fingers of     |
|                             | 11.1 um per device (A is xinp, gate summ), a |
|                             | dummy abutting each island end               |
+-----------------------------+----------------------------------------------+
| PMOS sources                | one row of 11 p and 11 m fingers of 34 um in |
|                             | three islands, AABBAABB, ABBAAB and BBAABBAA |
|                             | (A is xsrcp), the pairs sharing a drain, an  |
|                             | n-tap tooth between islands, a dummy at each |
|                             | end on vdd, the p and m centroids a tenth of |
|                             | a finger pitch apart                         |
+-----------------------------+----------------------------------------------+
| PMOS and NMOS cascodes      | one row each of four islands, A BB AA B (A   |
|                             | is the p side), the pairs sharing a drain,   |
|                             | the single fingers at the ends with their    |
|                             | drains outwards, so sources face sources     |
|                             | across every opening, a dummy island at each |
|                             | end on vdd or vss                            |
+-----------------------------+----------------------------------------------+
| Sinks                       | one row of four p and four m fingers of      |
|                             | 4.54 um at l = 1, AABBBBAA (A is xsnkp), the |
|                             | pairs sharing a drain and mirrored about the |
|                             | row's centre, sources and a dummy on vss at  |
|                             | each end                                     |
+-----------------------------+----------------------------------------------+
| Tail                        | two rows of 28 fingers, a dummy at each end  |
|                             | on vss                                       |
+-----------------------------+----------------------------------------------+
| Cs and Cf, both sides       | 16 units in a 4 x 4 Latin square (below),    |
|                             | every group's centroid at the array centre,  |
|                             | ringed by 20 dummy units tied to vss; top    |
|                             | plate (capm, via3 to met4) on sump or summ   |
+-----------------------------+----------------------------------------------+
| rf poly resistors           | xrfp and xrfm side by side, same orientation,|
|                             | straight poly 0.69 um wide, cfbp or cfbm at  |
|                             | the lower head, a dummy strip on vss at each |
|                             | side                                         |
+-----------------------------+----------------------------------------------+
| Feedback switches, replicas | one row, island p then island m, each with   |
|                             | replica, feedback, feedback, replica in one  |
|                             | orientation                                  |
+-----------------------------+----------------------------------------------+

The capacitor units are placed as follows, row 4 at the top (A xcsp,
B xcfp, C xcsm, D xcfm). Each row and each column holds one unit of every
group.

+-------+----------+----------+----------+----------+
| Row   | Column 1 | Column 2 | Column 3 | Column 4 |
+=======+==========+==========+==========+==========+
| 4     | D        | C        | B        | A        |
+-------+----------+----------+----------+----------+
| 3     | B        | A        | D        | C        |
+-------+----------+----------+----------+----------+
| 2     | C        | D        | A        | B        |
+-------+----------+----------+----------+----------+
| 1     | A        | B        | C        | D        |
+-------+----------+----------+----------+----------+

The rows are 2.8 um apart across a gap that holds bottom-plate tabs and
3.8 um apart across a gap that holds top-plate tracks, in the order tab,
track, tab, track, tab from the bottom. Rows 1 and 3 bring their top
plates up to the track gap above them and their bottom plates down to the
tab gap below, and rows 2 and 4 the reverse, so no top-plate track passes
a bottom-plate tab. The bottom plates reach four met1 tracks under each
row through via2 and a met2 stub, and the tracks join four met2 buses
right of the array.

Each track gap carries sump 1.0 um below its centre and summ 1.0 um above
it in the left half, and the reverse in the right half, so every track
runs beside the units of its own side only. A vss met4 line on the centre
of the gap separates them and drops to the dummy ring at both ends. sump
crosses from the lower to the upper track in the middle of gap 1 (rows 1
and 2), and summ from the upper to the lower in the middle of gap 3 (rows
3 and 4). The met4 plate of each unit stops 1.5 um inside capm, because
Magic counts met4 over met3 as wiring even where capm screens them.

3. Ports
--------

Every port is labelled on metal in the top cell, on the layer and side
listed below.

+-------------------------------+-------+--------+-------------------------------+
| Port                          | Metal | Side   | Function                      |
+===============================+=======+========+===============================+
| vdd                           | met1  | top    | supply rail                   |
+-------------------------------+-------+--------+-------------------------------+
| vbp, vcasp                    | met3  | top    | PMOS source and cascode bias, |
|                               |       |        | left columns                  |
+-------------------------------+-------+--------+-------------------------------+
| vss                           | met1  | bottom | ground rail                   |
+-------------------------------+-------+--------+-------------------------------+
| vbn, vcasn                    | met3  | bottom | tail and NMOS cascode bias,   |
|                               |       |        | left columns                  |
+-------------------------------+-------+--------+-------------------------------+
| csbp, cfbp, csbm, cfbm        | met2  | bottom | capacitor bottom plates       |
+-------------------------------+-------+--------+-------------------------------+
| p1, p1b, p1e, p1eb, p2, p2b   | met3  | right  | switch clocks                 |
+-------------------------------+-------+--------+-------------------------------+
| vcm, vcmbias                  | met3  | right  | common-mode references        |
+-------------------------------+-------+--------+-------------------------------+
| voutp, voutm                  | met3  | right  | network side of the outputs   |
+-------------------------------+-------+--------+-------------------------------+
| oap, oam                      | met4  | right  | OTA outputs                   |
+-------------------------------+-------+--------+-------------------------------+
