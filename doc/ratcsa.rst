=====================
The ratcsa generators
=====================

ratcsa is a Tcl package that Magic sources (``package require ratcsa``).
Every generator paints the kit's layers with Magic's own commands, from the
rule table in ``ratcsa/rules.tcl``, whose entries cite the SkyWater SKY130
design rule manual and name the tag that Magic's technology file prints for
each rule. No generator calls a kit device generator or reads a kit cell.

Every generator has the same shape. A plan procedure (``MosPlan``,
``InterdigitPlan`` and so on) takes the parameters as a dict, refuses a
value that breaks a rule with a message that names the parameter, and
works out every box without painting. ``ratcsa::PaintPlan`` then paints
the plan into a new cell, and a failure while painting deletes the cell
again. The result is a dict of the cell's name, its bounding box and every
terminal's layer and box, in microns, which the block's routing uses
through ``ratcsa::place`` and ``ratcsa::placed``. ``ratcsa::ccpair``, which
places cells of ``ratcsa::mos`` and routes them, paints through its own
procedure after its plan.

Generators
==========

=================== =============================================================== ==========================================================
Generator           Parameters (default)                                            Terminals
=================== =============================================================== ==========================================================
``mos``             name, type, w, l, nf, dummies (0), body (tap for a pfet), tie   g, d, s, and b with a tap
                    (none, or body with a tap)
``interdigit``      name, type, w, l, pattern (letters, such as ABBA), dummies      X.g, X.d, X.s for each letter X, and b
                    (1 at each end), body, sources (letter to source net)
``mirror``          name, type, w, l, ratio (1:4, 1:2:4), fingers (1 a unit),       X.g, X.d, X.s, with a cascode X.cg and X.cs, and b
                    dummies (1), body, cascode (0), cascode_l (l)
``ccpair``          name, type, w, l, nf, rows (2), columns (2), use (pair or       A.g, A.d, B.g, B.d, s, and b
                    loads), gates (separate for a pair, common for loads),
                    dummies (1 ring of units), body (tap, none only with no
                    dummies)
``mim_array``       name, unit ({10 10} um), caps (name to unit count), dummies (1) NAME.top and NAME.bot for each capacitor, and dummy
``poly_string``     name, model (res_high_po or res_xhigh_po), w (0.35, 0.69, 1.41, a, b, tap.N, dummy.left and dummy.right
                    2.85 or 5.73), l, segments, dummies (1 at each end), taps,
                    space (0.35), link (li or met1)
``guard_ring``      name, inner (box), width (0.17)                                 ring, and s, n, w, e for the sides
``nwell_ring``      name, inner (box), width (0.17), fill (0)                       ring, and s, n, w, e for the sides
=================== =============================================================== ==========================================================

- ``interdigit`` places the fingers of two or more devices in one diffusion
  strip in the order of the pattern. Neighbouring fingers share a drain
  column only within one device and a source column between devices on
  the same source net, and the strip breaks where nothing can be shared.
  Each device has one gate track.
- ``mirror`` builds on interdigit with the pattern mirrored about the middle
  (1:4 gives BBABB, 1:2:4 gives CCBABCC), so every device's centroid lies at
  the middle or within half a finger of it. The reference's diode connection
  is drawn. With a cascode row the mirror gate joins the reference's upper
  drain, the input, and the cascode gate is a terminal of its own.
- ``mos`` with tie body joins gate, drain, source and body by a met1 strap
  from the tap to the gate bar, which makes the device a tied-off dummy.
- ``ccpair`` repeats ABBA along each row and inverts alternate pairs of
  rows, so 2 x 2 reads AB over BA and 2 x 4 ABBA over BAAB, inside a ring of
  dummy units. Each dummy unit is a ``mos`` cell with tie body, so the
  dummies load b and never the sources. The source line of each row joins
  only its A and B units and crosses the dummy columns to the west spine on
  met2.
- ``poly_string`` draws each segment as a body of the model's resistor layer
  between two heads of 2.16 um, with the links at alternate ends. l is the
  length that Magic extracts, and the drawn body is 0.16 um shorter. The
  dummies have their ends joined, and their terminals go to a net of the
  caller's choice, because signoff's LVS drops only shorted dummies.
- ``nwell_ring`` with fill 1 covers the inner box with the well, so a pfet
  inside shares it. Without fill the ring is a well of its own, 1.27 um
  (nwell.2a) clear of the inner box.

Tests
=====

Each generator has a tcltest suite in ``tests/``. For every rule that a
generator checks, a value just past the rule is refused and the value at
the limit is accepted. Missing, unknown and garbled parameters are refused,
and no refusal leaves a cell behind. The geometry is read back from the
layout, never from the parameters:

- mos and interdigit: the finger order and each finger's nets from Magic's
  extraction, the diffusion strips from the saved layout, Magic's full DRC.
- mirror: the diode connection, the ratio and the single common source by
  extraction, the cascode stacks, the centroid of each device.
- ccpair: the pattern from the extracted devices of each unit, the centroids
  of A and B within one grid step of each other and of the grid's centre,
  the dummy count, one gate and one drain net for each device, and every
  dummy's gate, drain and source on b.
- guard_ring and nwell_ring: the closure of the tap, li and met1 as one
  region around the inner box, the contact pitch along every side (0.34 um
  for licon and 0.36 um for mcon), and rings cut on purpose, which fail.
- poly_string: the count and size of the bodies and heads, the trace of the
  string from a to b through its taps, the kit device that each width
  extracts as, and the resistance of an extracted string of four 0.35 um x
  9 um segments against a chain of the kit's model, 39.6712 kOhm for both at
  tt and 27 C (limit 1e-4, where one segment too many is 25%).

Test cells
==========

A small cell of each generator is built by ``make layout`` from
``tests/cases/cell_*.tcl`` and is a cell of ``signoff/pasa.toml``, with a
hand-written schematic beside it, so drc, lvs and pex run on it in every
``signoff run``. The areas are signoff's figures.

================= ============================================================================ ===========
Cell              Content                                                                      Area (um2)
================= ============================================================================ ===========
cell_interdigit   ABBA nfet pair on one source net, one dummy at each end                      26.66
cell_mirror       1:2 nfet mirror with a cascode row                                           70.06
cell_ccpair       nfet input pair 2 x 4 and pfet load pair 2 x 2, each in a ring of dummies    765.76
cell_nwell_ring   pfet in an n-well ring on VDD, inside a p+ guard ring on VSS                 37.16
cell_mim_array    two 5 um x 5 um MIM units in a ring of dummies on VSS                         699.47
cell_poly_string  four 0.35 um x 9 um res_high_po segments with a tap and shorted dummies      90.59
================= ============================================================================ ===========

Magic's full DRC leaves the poly resistors of a cell that it has checked
unextractable, and that cell's GDS then loses its resistor marker, so the
layout scripts write GDS from cells that no full DRC has checked, and the
poly_string suite checks DRC and extraction on separate cells.
