Gate wiring capacitance of the drawn core
=========================================

With the first drawn core in place, the compress bench at tt lost 2.2 dB of
small-signal gain against the schematic core. Magic's extraction added about
320 fF of wiring to each power gate.

Cause
-----
The first gp feed was a met3 mesh: a plane under the LVT array, a bar over its
top edge, 2 um straps across the fingers and a 16 um trunk across the vss bar.
The top bar lay over every sp strap and the lower edge of the sp bar, and the
gsense line on met4 ran over both bars. We removed pieces of the mesh in turn
and extracted each copy, which gave these shares a side:

- top bar: about 40 fF of gp-sp and 15 fF of gp-gsense
- plane under the array (2.55 um against 0.65 um): about 23 fF of gp-vss
- trunk: about 15 fF of gp-vss
- the gate vias between the straps at the top edge: about 10 fF of gp-sp

What remains (about 37 fF of gp-sp and 120 fF of gp-vss) belongs to the
fingers, the poly and li gate ladders and the met1 gate buses, mostly as
fringe to the substrate and to the neighbouring strips. No change to the gate
feed reaches it.

Fix
---
The top bar, the cross straps and the end columns are gone. The top gate bus is
fed by 17 met3 risers, 0.4 um wide over vss strips, each with a two-cut via
stack from met1, and the bar under the array now ends at the array. The trunk
is 13 um wide, so its edges stay clear of the risers (met3.3c beside wide
metal). The power gate resistance rises from 0.81 to 0.95 ohm a side, when
both figures include the gate vias.

Extracted couplings a side, in fF:

=============  =======  =======
Pair           Before   After
=============  =======  =======
gp-vss         167.4    157.3
gp-sp          101.5    55.1
gp-gsense      39.6     22.6
gp-rep         9.8      8.3
sp-vss         209.7    210.9
dp-sp          112.0    112.0
dp-vss         38.3     38.3
vcas-vss       237.3    237.4
=============  =======  =======

The whole core holds 1899 fF of wiring capacitance, against 2037 fF before.
Each riser costs about 0.4 fF of gp-sp, so feeding the top bus from every
other vss strip (65 risers) gave 74 fF of gp-sp for 0.04 ohm less.

Compress at tt:

==================  ==============  ==============  =========
Core                gain_ss_db      op1db_dbm       Note
==================  ==============  ==============  =========
schematic           21.79           17.49
first draw          19.60           18.38           extracted
gate feed redrawn   21.04           18.54           extracted
==================  ==============  ==============  =========

Both DRC decks are clean and LVS matches.
