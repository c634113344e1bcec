Drawn inductors and their model
===============================

The six inductors of radka28 are drawn in one cell, radka28_inductors, as the
kit's two-terminal inductor2 PCell with feed lines on TopMetal2 to the core's
pins. ``radka28/inductors.py`` reads that cell's GDS and writes a SPICE
subcircuit with exactly the interface of the lumped inductor file, so that a
bench can include either. The model is quasi-static: it computes partial
inductances of filaments and a capacitance solution over the silicon from the
drawn polygons. No full-wave solver is available on the machine, and the model
makes no claim beyond what the quasi-static fields give.

Running the model
-----------------

``make inductors`` runs the model on ``build/gds/radka28_inductors.gds`` (top
cell radka28_inductors), which ``make layout`` draws, and writes into
``build/inductors``. Without the drawn cell, ``make inductors-standin``
draws a stand-in of six inductor2 PCells with feeds
(``tests/cases/inductors/standin.py``) and runs the same model on it into
``build/inductors/standin``. You can also call the script directly::

    build/venv/bin/python -m radka28.inductors --gds build/gds/radka28_inductors.gds --out build/inductors

With ``--refine`` it solves once more with segments and charge panels of half
the length and prints how far S21 of the full solution moves. Every run reads
the written file back through ngspice, compares it with the full solution and
exits with status 1 when any comparison misses its limit.

.. list-table:: Outputs
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``radka28_inductors_em.spice``
     - The subcircuit ``radka28_inductors VSS lbin1 base1 emitter1 supply1
       collector1 feed2 base2 supply2 collector2 output2 RFOUT q=15
       k_lb_lc1=0 k_lb_lc2=0 k_lb_lo=0``, generated, never edited
   * - ``inductors.json``
     - For each inductor L and Q at 28 GHz, self-resonance, DC resistance,
       line length and sections, then the coupling of every pair with its
       bound and its written value, and the checks against the full solution
   * - ``ngspice/``
     - The deck and raw files of the ngspice check

``q`` is accepted and unused. Each ``k_`` parameter is added to the coupling
of its two inductors (Lb with Lc1, Lc2 or Lo), so the robustness bench applies
its disturbances on top of the computed couplings.

Reading the cell
----------------

The script flattens the cell and merges TopMetal2 (134/0), TopMetal1 (126/0),
TopVia2 (133/0) and the inductor marker IND (27/0). Ports are the TopMetal2
text labels (134/25), each placed on the metal of its port. Each merged polygon
is split into straight strips by casting rays from its edges to the facing
antiparallel edge, so that 45 degree runs count as strips like the others, and
what is left between strips (corners, tees, the ends of the octagon's sides)
becomes a junction. A junction's node sits where the centrelines of its strips
meet. A label or a via cluster cuts the strip it lies on, and metal beyond a
port or a via hangs from that node as a stub.

Each inductor must be one conductor between exactly its two labelled ports,
and the names follow from the port pairs. The script stops with a message that
names the fault when a layer has no shapes, a port label is missing or
repeated, the two ports of an inductor are not joined, one conductor joins
more than two ports, a via does not join TopMetal2 to TopMetal1, a conductor
lies outside the IND marker (extraction would read it as a wire), or a
conductor has parallel paths, which the sectioned model cannot write.

What the model computes
-----------------------

**Inductance and resistance.** Segments are at most 25 um long. Each segment's
cross-section is split into 5 by 5 filaments, each cell 2.5 times the width of
its outer neighbour, so that the faces and edges are fine enough for the skin
depth at 90 GHz (about 0.3 um). Parallel filaments within three cross-sections
of each other take the closed form of Hoer and Love for rectangular bars, other
parallel pairs Grover's formula for filaments, perpendicular pairs nothing, and
inclined pairs a quadrature of Neumann's formula, closed along one filament
and split and graded where the two come closest. Segment pairs more than three
widths apart share the mutual inductance of their centrelines. Each conductor's
filament matrix is diagonalised once, so that the filament currents, with skin
and proximity effect, cost one matrix product per frequency. Couplings between
conductors are taken segment by segment with uniform current, averaging a 3 by
2 grid of filaments where two segments come within three widths. The
resistance comes from the sheet resistance targets, and each via cluster adds
1.1 ohm per via (RTV2).

**Capacitance and substrate.** The faces of every segment carry charge panels
of at most 8 um. The oxide is one dielectric of relative permittivity 4.1, and
the silicon's surface is a ground plane for the images. The resulting
capacitance matrix gives every node its capacitance to the silicon and its
couplings to the other nodes, among them the turn-to-turn capacitance and the
underpass crossing between TopMetal1 and TopMetal2. Under each node the oxide
capacitance is followed by the 3.75 um epitaxial layer (20 ohm cm) and then by
the bulk (50 ohm cm), each as a resistance in parallel with a capacitance whose
product is the layer's relaxation time. The bulk of each inductor is one node,
with the spreading resistance of a disc of the area of the inductor's outline
on a half-space (rho / 4a), and it returns to VSS, which is the macro's
substrate.

**Written subcircuit.** Each inductor's path is cut into sections at nodes:
both ends of every via are boundaries, since a via sits where the underpass
meets a turn, and the longest section is split at its middle until the count
is reached. The first count gives each section a twentieth of the wavelength at
90 GHz in the oxide (about 82 um). Each line section is an inductor with a
series resistor and parallel R-L branches, fitted to the section's impedance
from 0.3 to 140 GHz with fixed time constants (poles from 2 to 400 GHz). Each
via is a resistor. The shunts sit at the section nodes in the share of the
nodes they replace, and the couplings between nodes are projected onto the
section nodes. Some projected capacitors are negative, while the projected
matrix stays positive semidefinite. Every pair of line sections, within one
inductor and between two, gets its K element from the mutual inductance at
28 GHz. Sections are added to the inductors that miss the full solution at 28,
60 or 90 GHz by more than half the limit, and the best of at most 12 rounds is
written.

Metal resistors carry the temperature coefficient of their metals (TopMetal2
3800 ppm/K, TopMetal1 3700 ppm/K, weighted by DC resistance), and the R-L
branches half of it, since skin-effect resistance follows the square root of
resistivity. Sheet resistances stay at their targets, and the model holds at
27 C. Via and substrate resistors have no coefficient, because the process
specification gives none for them.

The stack-up is ``radka28/stackup.toml``. Every figure is the target of the
SG13G2 Process Specification, Rev. 1.2 (IHP), with its unit and its section
(2.13 for sheet resistances, temperature coefficients and substrate
resistivity, 2.14 for TopVia2, 2.16 for thicknesses, 2.17 for the TopMetal2 to
TopMetal1 area capacitance) or its figure (Fig. 1.1.1 for the oxide, Fig.
1.1.2 for the epitaxial layer and silicon). TopMetal2's bottom lies 11.23 um
above the silicon of a field region. The parallel plate of the 2.8 um isolator
must agree with the specification's 13 aF/um2 within 5 %, or the stack-up is
refused. A missing or garbled figure stops the script with its name.

Couplings and their bound
-------------------------

The coupling of a pair is k = Im(Z12) / sqrt(Im(Z11) Im(Z22)) of the two
inductors' series paths at 28 GHz, feed lines included and shunts left out.
The error bound of each k comes from a second solution on a finer mesh (7 by 7
filaments, ratio 2.2, every filament pair within six widths, a 6 by 4 grid
between conductors), solved directly at 28 GHz. The bound is the change of k
times r / (r - 1) with r = 1.4, the ratio of the filament counts across, which
is the Richardson estimate of the standard mesh's error for a first-order
convergence. The written coupling is the computed one with its magnitude
raised by the bound. The bound covers the filament mesh only. The model's other
approximations (no eddy currents in the silicon, centreline corners) are not
part of it.

Assumptions and limits
----------------------

* The fields are quasi-static. There is no radiation and no retardation along
  the line beyond what the sections give.
* The substrate is lumped: a vertical epitaxial layer under each node and one
  bulk node for each inductor. Lateral currents in the silicon, eddy currents
  and the substrate ties around the coils are not modelled.
* One dielectric of relative permittivity 4.1 surrounds the metal. The
  passivation and the air above are not modelled.
* Vias are resistors without inductance, and their 2.8 um height is left out.
* Each conductor must be a single path from port to port with stubs.

Checks and results
------------------

The tests are ``tests/test_inductors.py`` (run by ``make test``). Each result
below is from the model, made by the test or run named beside it. The results
were written here at commit bcb1c9a, the written resistors' row at commit
dea6b68. The run of each test that printed them is not recorded.

.. list-table::
   :header-rows: 1
   :widths: 34 18 30 18

   * - Check
     - Limit
     - Result
     - Run
   * - Parallel filaments against Grover, side by side, offset, reversed
     - 0.2 %
     - within 0.2 %
     - test_parallel_filaments_match_grover, test_unequal_offset_filaments_match_grover
   * - Inclined and crossing filaments against Grover's meeting filaments
     - 0.1 %
     - within 0.1 %
     - test_inclined_filaments_match_grover, test_crossing_filaments_sum_four_meeting_pairs
   * - Bar self inductance against Grover's rectangular bar
     - 0.2 %
     - within 0.2 %
     - test_bar_self_inductance_matches_grover
   * - DC resistance of a 100 by 5 um line
     - 2 %
     - 0.220 ohm, exactly 20 squares
     - test_line_dc_resistance_is_sheet_resistance_times_squares
   * - AC resistance of a 1000 um wide bar against the slab solution
     - 3 %
     - within 1 % at 28 and 90 GHz
     - test_wide_bar_follows_the_skin_effect_of_a_slab
   * - Overlapping 50 by 50 um TopMetal2 and TopMetal1 plates against 13 aF/um2
     - 10 %, above the plate
     - 5.8 % above
     - test_plates_couple_by_the_area_capacitance
   * - Line capacitance against Sakurai and Tamaru
     - 8 %
     - 4 % above
     - test_line_capacitance_matches_sakurai_and_tamaru
   * - Square and octagonal spirals of 1 to 4 turns, 100 to 250 um, at 1 GHz,
       against the modified Wheeler and current-sheet expressions, thin sheet
     - 5 %
     - within 4.4 % (octagons 2.7 to 4.4 % under)
     - test_thin_spiral_matches_mohan
   * - Default inductor2 (one turn, w 2 um, s 2.1 um) against the kit's
       33.303 pH, thin sheet
     - 10 %
     - 32.73 pH
     - test_kit_estimate_of_inductor2_holds_for_a_thin_sheet
   * - The same with the stack-up's 3 um TopMetal2
     - 10 %
     - 23.29 pH, missed (listed, expected to fail)
     - test_kit_estimate_of_inductor2_holds_for_the_stack_up
   * - Written stand-in model in ngspice against the full solution, S21
       between 50 ohm ports
     - 0.2 dB, 2 degrees
     - at most 0.006 dB and 0.04 degrees at 28 GHz, 0.169 dB and 0.94
       degrees at 90 GHz
     - test_written_model_matches_the_full_solution_in_ngspice
   * - k_lb_lc2 of +0.01 and -0.01 in ngspice at 10 GHz
     - 5 %
     - +0.00987 and -0.00987
     - test_coupling_parameter_adds_to_the_written_coupling
   * - DC resistance of the written Lb2 (TopMetal2 only) at 27 and 85 C in
       ngspice
     - 2 % of the full solution, and 3800 ppm/K
     - 0.6466 and 0.7891 ohm, a ratio of 1.2204
     - test_written_resistors_follow_temperature
   * - Missing layer, open spiral, missing label, three ports joined, outside
       IND, garbled stack-up figures
     - a clear error
     - each fails naming its fault
     - the tests of failures

Mohan et al. (Simple accurate expressions for planar spiral inductances, IEEE
Journal of Solid-State Circuits, vol. 34, no. 10, 1999) assume thin conductors,
and the kit's estimate of 33.303 pH agrees with a thin sheet, so both are
compared with TopMetal2 made a 100 nm sheet of the same sheet resistance. With
the stack-up's 3 um TopMetal2 the same ring reads 23.3 pH: a ring of 17.5 um
mean diameter and 2 um lines loses a third of its inductance to the
conductor's thickness, which the kit's figure does not show. That test stays in
as a listed miss.

S21 near a transmission zero
----------------------------

The two ends of each two-turn stand-in coil run side by side (the PCell's
TopMetal1 leads and the feeds), and with about 340 pH of series inductance they
put a transmission zero of S21 near 90 GHz: there ``inductors.json`` gives the
magnitude of S21 as 0.024 to 0.026 for Lb, Lc1 and Lc2, against 0.76 to 0.96
for the others. Near such a zero S21 is very sensitive to small changes. The
written stand-in model meets the limit at 90 GHz, but the script with
``--refine`` on the stand-in shows that the full solution itself moves by up to
0.9 dB and 3 degrees at 90 GHz (Lb, 0.2 dB for Lc1 and Lc2) when its segments
and panels are halved, against at most 0.006 dB and 0.08 degrees at 28 GHz. At
90 GHz the comparison is therefore only as good as the full solution's
discretization, and a drawn cell whose zero lies nearer 90 GHz can miss the
limit at any section count.

The stand-in
------------

``make inductors-standin`` gave the figures below (model, stand-in cell),
which were written here at commit bcb1c9a, in 29 s of CPU on one core
(33 s in all with the drawing and the ngspice check). The stand-in places the
six PCells in a row above the core's edge with straight feeds. Its sizes are
near the lumped values, and its couplings say nothing about the real floor
plan. L and Q are those of the series branch of
the pi equivalent, Z = -1/Y21 with the pins as ports over the ground and the
other pins open: L = Im(Z)/omega and Q = Im(Z)/Re(Z). The self-resonance is the
lowest frequency where Im(1/Y11) crosses zero with the far pin grounded.

.. list-table:: Stand-in inductors (from the model)
   :header-rows: 1

   * - Inductor
     - PCell
     - L at 28 GHz (pH)
     - Q at 28 GHz
     - Self-resonance (GHz)
     - DC resistance (ohm)
     - Line (um)
     - Sections
   * - Lb
     - 2 turns, w 4, d 46
     - 377.8
     - 12.0
     - 71.5
     - 3.08
     - 493
     - 22
   * - Le
     - 1 turn, w 4, d 22
     - 54.2
     - 9.4
     - 291.8
     - 0.43
     - 159
     - 2
   * - Lc1
     - 2 turns, w 4, d 42
     - 344.0
     - 11.2
     - 74.5
     - 3.04
     - 479
     - 22
   * - Lb2
     - 1 turn, w 5, d 58
     - 133.4
     - 14.2
     - 142.3
     - 0.65
     - 297
     - 4
   * - Lc2
     - 2 turns, w 4, d 42
     - 344.0
     - 11.2
     - 74.5
     - 3.04
     - 479
     - 27
   * - Lo
     - 1 turn, w 3, d 18
     - 45.9
     - 7.8
     - 343.8
     - 0.51
     - 140
     - 2

Half of each two-turn coil's DC resistance is its six via clusters of four
vias (0.275 ohm each). The largest couplings are between neighbours:

.. list-table:: Stand-in couplings at 28 GHz (from the model)
   :header-rows: 1

   * - Pair
     - k
     - Bound
     - Written
   * - Lb2, Lc2
     - -0.00427
     - 0.00005
     - -0.00432
   * - Lc1, Lb2
     - -0.00427
     - 0.00005
     - -0.00432
   * - Lb, Le
     - -0.00263
     - 0.00004
     - -0.00266
   * - Le, Lc1
     - -0.00247
     - 0.00003
     - -0.00250
   * - Lc2, Lo
     - -0.00200
     - 0.00002
     - -0.00202
   * - Lb, Lc1
     - -0.00069
     - 0.00001
     - -0.00070

Lb's couplings to Lc2 and Lo are -0.00005 and +0.00002. The written stand-in
subcircuit has 79 line and via sections and 1830 K elements.
