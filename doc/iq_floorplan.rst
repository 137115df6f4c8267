Quadrature floorplan
====================

The estimated wire loads of ip/okemira_iq_top.spice come from the floorplan
below. No top-level assembly of the quadrature version is drawn; the drawing
fixes where each block sits so that every route between blocks has a length,
and each length becomes a wire load at the mixer's 0.25 fF per um of Metal5
(60 um is 15 fF in ip/okemira_top.spice). The drawn quads and LO buffers bring
their own wiring in their extracted netlists, so only the routes between
blocks are listed here.

Placement
---------

Chain Q sits right of the axis and chain I is its mirror image, so the two
chains meet at the RF input. The bias sits on the axis above the two
transconductors, between the two transformers. The four LO pins sit together
at the middle of the top edge, where the quadrature source of the SoC (a
divide-by-two or a polyphase network at one edge) brings them, and the IF pins
sit at the bottom edge below each chain's CMFB. Coordinates are in um, with x
measured from the axis and y from the bottom edge; chain I's are the same with
x negated.

::

                                              loip loqp : loin loqn                                               y = 360
                                               -6   -2  :  +2   +6
                    +-----------+ <------ loin, loip ---:--- loqp, loqn ------> +-----------+
                    | LO buffer |                       :                       | LO buffer |
                    |     I     |           +-----------:-----------+           |     Q     |
                    +-----+-----+           |           :           |           +-----+-----+
                          |gip, gin         |  sinks I  :  sinks Q  |         gqp, gqn|
  +------+ +--------+ +----+ +-----------+  +-----------:-----------+  +-----------+ +----+ +--------+ +------+
  | CMFB | | IF amp | |quad| |transformer|  | <-- tails : tails --> |  |transformer| |quad| | IF amp | | CMFB |
  |   I  | |    I   | |  I | |     I     |  |           :           |  |     Q     | | Q  | |   Q    | |  Q   |
  +------+ +--------+ +----+ |           |  +-----------:-----------+  |           | +----+ +--------+ +------+
                             +-----------+  |    gm I   :   gm Q    |  +-----------+
                                            +-----------:-----------+
  ifin ifip                                         rfp : rfn                                         ifqp ifqn   y = 0
                                                        :
                                                       axis

.. list-table:: Block positions in chain Q
   :header-rows: 1

   * - Block
     - x
     - y
   * - transconductor
     - 5 to 75
     - 0 to 110
   * - transformer
     - 85 to 285
     - 0 to 200
   * - quad (28.6 by 31.5)
     - 300 to 329
     - 84 to 116
   * - LO buffer (111.2 by 132.7)
     - 292 to 403
     - 197 to 330
   * - IF amplifier
     - 340 to 440
     - 40 to 160
   * - CMFB
     - 450 to 510
     - 40 to 110
   * - bias, shared, on the axis
     - -75 to 75
     - 130 to 250

Within a chain the blocks keep the mixer's neighbours and the mixer's route
lengths: the transformer's primary terminals face the transconductor and its
secondary terminals face the quad, the LO buffer sits above the quad, and the
IF amplifier and CMFB sit outside the quad. The secondary centre taps face the
axis, so each chain's pair of tail sinks sits at its own edge of the bias, next
to its centre taps, and tailgate runs across the bias between the two pairs.

Routes
------

Each row is one route; a route that feeds both chains from one node (the RF
pins and the bias lines) gives the branch to each chain, and its wire load is
the sum of the two branches on that node.

.. list-table:: Route lengths and wire loads, chain I and chain Q
   :header-rows: 1

   * - Route
     - Instances
     - Chain I
     - Chain Q
     - Difference
   * - RF pin rfp to the transconductor input MIM
     - xwrfp (one node)
     - 58 um
     - 62 um
     - 120 um, 30 fF on rfp
   * - RF pin rfn to the transconductor input MIM
     - xwrfn (one node)
     - 70 um
     - 66 um
     - 136 um, 34 fF on rfn
   * - transconductor drains to the primary, each
     - xwdpi xwdni, xwdpq xwdnq
     - 60 um, 15 fF
     - 60 um, 15 fF
     - none, mirror
   * - secondary to the quad sources (switch nodes), each
     - xwspi xwsni, xwspq xwsnq
     - 40 um, 10 fF
     - 40 um, 10 fF
     - none, mirror
   * - LO buffer to the quad gates, each
     - xwgip xwgin, xwgqp xwgqn
     - 80 um, 20 fF
     - 80 um, 20 fF
     - none, mirror
   * - quad drains to the IF amplifier, each
     - xwopi xwoni, xwopq xwonq
     - 48 um, 12 fF
     - 48 um, 12 fF
     - none, mirror
   * - IF outputs to the pins and the CMFB sense, each
     - xwifip xwifin, xwifqp xwifqn
     - 40 um, 10 fF
     - 40 um, 10 fF
     - none, mirror
   * - LO pin p to the LO buffer input
     - xwloip, xwloqp
     - 344 um, 86 fF
     - 352 um, 88 fF
     - Q 8 um (2 fF) longer
   * - LO pin n to the LO buffer input
     - xwloin, xwloqn
     - 406 um, 101.5 fF
     - 398 um, 99.5 fF
     - I 8 um (2 fF) longer
   * - LO pair, p and n added
     -
     - 750 um
     - 750 um
     - none
   * - tail sinks to the secondary centre taps, each
     - xwtailip xwtailin, xwtailqp xwtailqn
     - 40 um, 10 fF
     - 40 um, 10 fF
     - none, mirror
   * - vbgm to the transconductor gate resistors
     - xwvbgm (one node)
     - 90 um
     - 90 um
     - 180 um, 45 fF on vbgm
   * - vblo to the LO buffer replica feed
     - xwvblo (one node)
     - 245 um
     - 245 um
     - 490 um, 122.5 fF on vblo
   * - vbqg to the quad gate resistors
     - xwvbqg (one node)
     - 245 um
     - 245 um
     - 490 um, 122.5 fF on vbqg
   * - vbif to the IF sinks
     - xwvbif (one node)
     - 410 um
     - 410 um
     - 820 um, 205 fF on vbif
   * - cmref to the CMFB reference input
     - xwcmref (one node)
     - 485 um
     - 485 um
     - 970 um, 242.5 fF on cmref

Why the routes differ
---------------------

Switch nodes and quad gates
   These routes set each chain's tuning and its LO drive, and both chains
   must match there. A 40 um difference between the chains on a switch node
   (10 fF) moves the tuning phase by about 3 degrees, which alone limits the
   rejection near 32 dB. The mirror gives both chains the same switch-node
   (40 um) and quad-gate (80 um) routes, and the netlist gives them the same
   loads. The same holds for every other route inside a chain: the
   transconductor drains, the quad drains, the IF outputs and the tails.

LO pins
   A divide-by-two or a polyphase network gives its four outputs in phase
   order, 0, 90, 180 and 270 degrees, so the four pins sit at x = -6, -2, +2
   and +6 in the order loip, loqp, loin, loqn. Each chain's buffer inputs sit
   at its top edge, p at 320 um from the axis and n at 374 um (the two input
   MIMs side by side), 30 um below the pins. The p line of chain I leaves from
   -6 and its n line from +2, so loin crosses the axis; the p line of chain Q
   leaves from -2 and crosses the axis the other way. The crossings are short
   Metal4 jumpers under the other lines, counted in the lengths. The lines
   therefore differ by 8 um between the chains (loqp longer than loip, loin
   longer than loqn), but the two pins of one pair are the mirror image of the
   other pair's two pins as a set, so each chain's p and n lines add up to the
   same 750 um. The differential LO is the difference of the p and n lines,
   whose phase to first order is the mean of their two delays, so both chains
   see the same differential LO phase. What differs is the split between p and
   n, 62 um in chain I and 46 um in chain Q, which is a common-mode term at the
   buffer inputs that the differential pair and the double-balanced quad
   reject. About 86 to 102 fF on each LO pin shifts both chains' LO by about
   4 degrees through the 50 ohm source, the same in both.

RF pins
   The RF pins sit at x = -2 (rfp) and +2 (rfn) on the axis, and each
   transconductor's two input terminals sit at its middle, x = 40 um from the
   axis, rfp at y = 20 and rfn at y = 28. Each pin feeds both chains from one
   node, so the branch lengths differ between the chains (rfp reaches chain I
   4 um sooner, rfn reaches chain Q 4 um sooner) but the load is their sum on
   that node, and both chains see the same pins. rfn carries 16 um (4 fF) more
   than rfp, because its terminals sit 8 um higher; this is a common-mode term
   at the RF input and is the same for both chains.

Bias lines
   vbgm, vblo, vbqg, vbif and cmref leave the bias on the axis and branch to
   both chains with mirrored routes, so each branch is as long as the other.
   They are DC lines, each one node, so their loads only add to the node; vbgm,
   vblo and vbqg are held by the bias MIMs, which the quadrature bias doubles
   for the two loads they now hold.

What the loads were checked against
-----------------------------------

A trial conversion run at tt (RF -30 dBm at 2.450 GHz, LO 2.448 GHz at
200 mV differential peak on each pair through 50 ohm per side, Q lagging I by
90 degrees, each IF pair into 10 kohm and 1 pF, 0.6 us read from 0.1 us) was
made with the mixer's loads copied into both chains and again with the loads
of this floorplan.

.. list-table:: Trial conversion at tt, 0.6 us
   :header-rows: 1

   * - Loads
     - Gain I
     - Gain Q
     - Q ahead of I
     - Power
   * - the mixer's, in both chains
     - 13.071 dB
     - 13.053 dB
     - 90.047 degrees
     - 20.95 mW
   * - this floorplan
     - 13.061 dB
     - 13.043 dB
     - 90.050 degrees
     - 20.93 mW

The 0.018 dB and 0.05 degree between the chains are there with identical
loads too, so they come from the short run (the two LO pairs start at
different phases), not from the floorplan. The LO pins' split moves the
phase between the chains by 0.003 degrees, and the added RF and LO loads take
0.01 dB from both gains alike.
