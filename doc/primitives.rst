Primitives
==========

The primitives are the PCells of the KLayout library ``elementcml``, which the package registers
when you import it. They are the only code that draws devices, and every cell places them through
the library. Each PCell has a geometry class that checks its parameters and raises a clear error
before anything is drawn. KLayout reports a PCell's own error and draws an empty cell, so a cell
generator calls the geometry first.

.. list-table::
   :header-rows: 1
   :widths: 12 60 28

   * - PCell
     - Parameters (lengths in um)
     - Geometry class
   * - mos
     - type (nmos, pmos), w (total), l, fingers, dummies at each end, pitch (0 for the least),
       gate_side (top, bottom), gate_contact (each, first, last, none), sd_contacts (0 for all),
       implants
     - ``MosGeometry``
   * - via_stack
     - bottom and top (Metal1 to Metal3), rows, columns, enclosure_x, enclosure_y, grow (x, y or
       n, once or for each metal)
     - ``ViaStack``
   * - pair
     - type, w (of each device), l, fingers (of each device), pattern (side, abba, rows), dummies,
       tap, gate_join (bar, metal1, poly), source_bar, implants
     - ``PairGeometry``
   * - mirror
     - type, w and fingers (of the reference A), l, ratio (I_B / I_A), dummies, diode (a, b),
       tap, source_bar, implants
     - ``MirrorGeometry``
   * - tail
     - type, units (fingers of the tail unit), dummies, tap, source_bar, gate_join (bar, metal1,
       poly), implants
     - ``TailGeometry``
   * - resistor
     - type (rhigh, rppd), w, l (between the salicide edges, the kit's l)
     - ``ResistorGeometry``

Device groups
-------------

``pair``, ``mirror`` and ``tail`` are drawn by one engine (``elementcml/primitives/group.py``) as
rows of fingers on one active, every finger with its own gate contact unless ``gate_join`` is
poly. Each source and drain column carries one net, and a drain column is shared only by fingers
of one device. Metal1 runs along the columns and Metal2 bars across them, one bar for each net with
Via1 only where a column meets its own net. A net with bars in more than one place is joined by a
Metal1 strip beyond the right end.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Finger order
     - Fingers of each device
   * - side
     - A then B
     - any
   * - abba
     - A B B A, repeated
     - even
   * - rows
     - A then B in the first row, B then A in the second, flipped above it
     - even

With two fingers for each device, abba draws the columns DA S DB S DA. A's drain then has the two
outer columns and B's one shared column, so their junction capacitances differ, and a cell that
needs equal drains (the CML stages' outputs) uses side, as CML_BUF_X1 does.

The mirror spreads A's fingers among B's so that the two centroids lie as close as the counts
allow. B has ratio times A's fingers, so a ratio that gives no whole number of fingers is refused.
The diode device has its drain on the gate net G, and D is the other device's drain.

The tail unit is one finger of 0.96 um by 2 um (``tech.TAIL_UNIT``). Every tail, sink and the VBN
diode is a whole number of it, so they all run at one current density on the shared VBN. The PMOS
unit repeats the NMOS unit's geometry until the first p-type stage sizes its own tail.

By default every gate pad rises to a Metal2 gate bar, one bar for each gate net, as the pattern
needs when a device's fingers lie apart. A pair in pattern side and a tail can leave the gate bars
out with ``gate_join``, which saves the bars' capacitance on the gate net and frees the Metal2 above
the gates for the cell's own wiring.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - gate_join
     - Gates of one device
     - Terminal GA, GB or G
   * - bar
     - a contact and Metal1 pad on every gate, the pads joined by a Metal2 bar
     - the Metal2 bar
   * - metal1
     - a contact on every gate, one Metal1 strip over the contacts
     - the Metal1 strip
   * - poly
     - a GatPoly strip across the gate heads, one contact at the outer end (A's first finger, B's
       last finger, the tail's first finger)
     - the Metal1 pad over that contact

metal1 and poly need the fingers of each device side by side in one row, so the pair refuses them
with pattern abba or rows before it draws anything. The pair refuses ``source_bar`` off with
pattern rows, because it draws two rows.

Dummies are fingers of the same width, length and pitch on an active of their own at each end.
Their gate, source and drain all go to the bulk bar, so LVS drops them as shorted dummies. With
``tap`` the bulk bar sits on a body tie (a substrate tie for an nmos, an n-type tie inside the
NWell for a pmos). Without it the cell that places the group ties the bulk. With ``source_bar``
off, the source gets no Metal2 bar and its stripes run into the bulk bar or to the outline's edge,
where the cell joins them to its rail. A pair's source without a bar is tied to the bulk in the
same way, so the pair leaves its source bar out only where its cell joins the source stripes itself.

Resistors
---------

``resistor`` draws a straight body along x under the PolyRes marker, exactly l by w, with a
contacted head at each end. An rhigh carries pSD, nSD and EXTBlock over the whole resistor, and an
rppd the same without nSD. Its terminals 1 and 2 are the Metal1 pads over the heads, as the kit's
subcircuit names them. Two resistors of different types stacked closer than about 0.8 um merge
their EXTBlock, and the kit's deck then counts the rppd's contacts against the rhigh (Rhi.d). The
geometry does not refuse such a stack, so a cell keeps the two types apart.

Grid proof
----------

``make grid`` draws one grid cell for each PCell from the table ``cells/primitives/grid.toml``,
and ``signoff run signoff/primitives.toml`` judges them (see the README's section on sign-off).
Each grid cell stacks its points upward, wires every terminal to a pin named POINT_TERMINAL and
joins the body ties to the pins VSS and VDD. A mos point is wired by the grid itself, with its
sources and drains on Metal2 bars away from the gates, and a mos dummy's gate joined to the net of
the column beside it. The mos PCell leaves a dummy's gate without a contact, which LVS refuses as a
floating gate, so a cell that uses the dummies of ``mos`` must tie them as the grid does. The
device groups draw dummies of their own. A group's gate joined in Metal1 or poly is pinned on its
Metal1 terminal. The grid pins one source stripe of a group without a source bar, so it refuses
such a point unless a bulk bar (tap or dummies) joins the other stripes to it.

.. list-table::
   :header-rows: 1

   * - Grid cell
     - Points
     - Covers
   * - GRID_MOS
     - 11
     - the least device of each type, l of 2 um, one to four fingers, gates on either side, first
       contact only, dummies on an even and an odd device
   * - GRID_PAIR
     - 13
     - each pattern, the least device, l of 2 um, odd and even fingers, both types, dummies with
       a tie, gate_join metal1 and poly on both types with and without dummies, the source on the
       bulk
   * - GRID_MIRROR
     - 6
     - ratios of 1 to 4 and 1.5 with the diode on B, the least device, both types, dummies, the
       source on the bulk
   * - GRID_TAIL
     - 11
     - the X1 tail and its diode, one unit, three units with dummies, a pmos, the source on the
       bulk, gate_join metal1 and poly on both types with and without dummies
   * - GRID_RESISTOR
     - 5
     - rhigh and rppd at the least width and length, long bodies (8 um and 31.24 um), a wide rhigh

``signoff run signoff/primitives.toml`` in the stage signoff-grid of ``.ci/run`` on commit 36fe5af
passed every check (``SIGNOFF PASS primitives``). Its ``tail`` bench gave the X1 tail 23.22 to
23.94 uA at V_DS = 0.3 V and 25.10 to 25.78 uA at 0.6 V over tt, ss and ff, against the locked
22.5 and 27.5 uA. The worst mirror ratio error was 0.0007 % (ff), and every resistor's extracted
resistance equalled the kit model at its drawn w and l.
