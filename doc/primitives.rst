Primitives
==========

Each primitive is a Python function of its sizes that returns a klayout.db cell, drawn from the kit's SG13_dev PCells and the project's own wiring, and a second function that writes the matching SPICE subcircuit from the same sizes. A cell is drawn once per layout and named from its sizes, so the same sizes always give the same cell. Ports are labelled on the metal's pin text layer (datatype 25) in the top cell. Spacings and enclosures come from the kit's own rule table, not from numbers typed into the code.

Substrate ring
--------------

``draw_substrate_ring`` places a closed ptap ring of Activ, pSD, Cont and Metal1 around a given box, 0.78 um wide (the kit's smallest ptap), with pSD 0.03 um beyond Activ and one row of contacts at minimum pitch. The VSS label lies on the ring's Metal1. A ring holds no device, which LVS refuses, so it is signed off inside the other two primitives.

Well ring
---------

``draw_well_ring`` places a closed ntap ring (Activ without pSD, one row of Cont, Metal1) around a given box, 0.78 um wide, with the net's label on its Metal1 (VDD unless named). One NWell covers the ring and its inside and reaches 0.31 um beyond the ring, the larger of the kit's NWell enclosures of ntap (NW.e) and of pSD Activ (NW.c). It draws no nBuLay. A ring holds no device, so it is signed off inside the pmos mirrors, where it stands inside a substrate ring 1.0 um beyond its NWell.

rppd array
----------

``rppd_array(n, w, l, connection)`` places n rppd segments of w x l um side by side at a space of 0.3 um, so that pSD, SalBlock and EXTBlock of neighbours merge, and joins them in series (alternately at the upper and lower heads) or in parallel on Metal1. A dummy segment of the same size stands at each end. Its lower head is strapped to the ring and its upper head is left open, so LVS keeps the dummy as a device of its own and fails when it is missing.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - PLUS
     - lower head of the first segment
   * - MINUS
     - last free head (parallel: the upper bar)
   * - VSS
     - substrate ring, dummies and the resistors' bulk

The design value ``design_ohm`` is the kit's typical figure from its rule table: 260 ohm/sq over a width 0.006 um wider than drawn, plus 35e-6 ohm m / w at each head. It equals the value that the rppd PCell prints on its own label.

hbt pair
--------

``hbt_pair(nx)`` places six npn13G2 devices of Nx emitters in one row, in the order dummy, A, B, B, A, dummy, with their PCell outlines abutted. Collectors and bases rise on Metal2 to four Metal3 tracks (CA and CB above the row, BA and BB below), and the four emitter plates share one Metal3 strap (E). Each dummy has its collector, base and emitter strapped to the ring on Metal1. LVS drops a dummy whose terminals are all on one net, so a missing npn13G2 dummy is found by the project's layout check alone.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - CA, CB
     - collectors of halves A and B
   * - BA, BB
     - bases of halves A and B
   * - E
     - common emitter
   * - VSS
     - substrate ring and dummies

sg13_lv mirrors
---------------

``nmos_mirror(ratios, w, l, ng, cascode)`` and ``pmos_mirror(...)`` (both drawn by ``mos_mirror(kind, ...)``) place the kit's nmos or pmos PCell as identical units of total width w over ng fingers and length l, one PCell and one Activ a unit, 0.4 um apart in one row. ``ratios`` gives each branch's unit count, the input branch first. The row is common-centroid when at most one branch has an odd count, that branch's odd unit standing in the middle, and interdigitated otherwise (``order``). A dummy unit stands at each end of every row with every terminal on the rail. The mirror row's sources join a Metal1 rail bus below the row, which is widened into the ring. Gates are brought out on poly to contacts outside the Activ and a Metal1 gate bus. Drains rise through Via1 and Metal2 to one Metal3 track a branch.

With ``cascode=True`` a second row of cascode units of the same size stands above the mirror row in the same order, with its own end dummies, and each cascode source is joined to its branch's mirror drain. The mirror gates are tied to IN, the input cascode's drain, and the cascode gates to VB (a wide-swing cascode, whose VB is set from outside). Without the cascode, IN is the input branch's drain and gate.

The nmos mirror stands in a substrate ring on VSS. The pmos mirror stands in a well ring on VDD, which is also its rail and bulk, inside a substrate ring on VSS. Each unit with its own Activ is needed by the layout check, and a finger under 0.3 um that is no multiple of 10 nm is refused because the kit's PCell leaves it without contacts.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - IN
     - reference input, tied to the mirror gates (Metal3)
   * - OUT1 ... OUTk
     - outputs in the order of ``ratios`` (Metal3)
   * - VB
     - cascode gates, cascoded form only (Metal1)
   * - VSS
     - substrate ring, and the nmos rail and bulk (Metal1)
   * - VDD
     - pmos only: well ring, rail and bulk (Metal1)

The signed-off sizes are chosen for their uses in the equalizer and the calibration neighbour.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Unit current in the bench
     - Size (um)
   * - nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas
     - 4-bit trim DAC, a 2-unit reference and bits of 1, 2, 4 and 8 units
     - 5 uA, outputs at 0.6 V, VB 0.18 V above IN
     - 62.14 x 21.10
   * - pmos_mirror_1_4_w40_l0p5_ng8_cas
     - equalizer bias, 0.58 mA into the npn13G2 reference from VCC
     - 145 uA, output at 0.9 V, VB 0.39 V below IN
     - 61.98 x 22.48
   * - nmos_mirror_2_2_w2_l1_ng1
     - comparator load on 1.2 V
     - 10 uA, output at 0.42 V
     - 16.10 x 7.36
   * - pmos_mirror_2_4_w4_l1_ng1
     - comparator tail on 1.2 V
     - 10 uA, output at 0.8 V
     - 24.44 x 13.54

The bias mirror's unit is w 40 um over 8 fingers because at w 10 um it would run at 0.46 V of overdrive against a threshold of 0.34 V, and no drop across the mirror row would keep both the mirror and the input cascode saturated. At w 40 um the output cascode sees 1.27 V, under the 1.32 V that an sg13_lv device may see. The bench holds VB a fixed step from IN, as a replica bias would, because a fixed VB cannot keep both cascodes saturated over the kit's spread of threshold. The generator of VB belongs to the blocks that use the mirrors and is not designed yet.

cmim array
----------

``cmim_array(rows, columns, w, l, split)`` places rows x columns of active cap_cmim units of w x l um inside one ring of dummy units of the same size, at a pitch of the unit plus the widest of the kit's MIM, wide Metal5 and TopMetal1 spacings (1.8 um for the signed-off sizes). The active units share one Metal5 bottom plate (MINUS), tapped by Via4 in the gaps between active columns, never under a MIM, down to Metal4 strips and a bus out over the ring. Each active top plate rises through TopVia2 to a TopMetal2 track, one a row, and the tracks meet on a spine over a dummy column. The dummies' Metal5 forms one frame, stacked down to the substrate ring on VSS, and their top plates are left open, so LVS keeps each dummy as a device of its own.

With ``split=(a, b)`` the active units form two capacitors with the common bottom plate, in point-symmetric pairs along a serpentine, which gives a checkerboard for equal even halves. A split needs two TopMetal2 tracks on each plate, and so units of about 6.2 um or more. At least two columns are needed, because the bottom plate is tapped between columns.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - PLUS, or PLUSA and PLUSB
     - top plates (TopMetal2 spine)
   * - MINUS
     - common bottom plate (Metal4 bus)
   * - VSS
     - substrate ring and the dummies' bottom plates (Metal1)

The design value ``design_ff`` is units x (w l x 1.5 fF/um2 + 2 (w + l) x 40 aF/um), the kit's specific and perimeter capacitance from its rule table. The kit's width delta (cmim_lwd) is left out, because the kit's model does not use it, so the PCell's own label reads 0.4 % higher.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Design value
     - Size (um)
   * - cmim_array_3x3_w4p4_l4p4
     - coupling capacitor near the equalizer's C_M (0.265 pF in the notch form)
     - 267.70 fF
     - 34.02 x 34.02
   * - cmim_array_4x4_w6p5_l6p5_s8_8
     - two equal halves for the calibration's comparison at unity, about 1 pF in all
     - 2 x 515.32 fF
     - 52.82 x 52.82

Inductor
--------

``inductor(w, s, d, nr_r)`` places the kit's inductor2 PCell (an octagonal TopMetal2 spiral of nr_r turns of width w and space s around an inner diameter d across the flats, with TopMetal1 leads and underpass for two or more turns) and labels its two IND pins on the metal under them (TopMetal1, or TopMetal2 for one turn). A substrate ring on VSS stands 2 um outside the IND marker, 5 um below it where the leads leave. The leads end 1 um outside the marker, where the level above joins them.

The PCell raises a d below ``inductor_minD(w, s, nr_r)`` of the kit's PCell library to that value without a word, and the raised value is off grid: (5, 2.1, 50, 2) draws d = 50.585 um and fails the TopMetal2 grid and 45 degree rules. The primitive therefore refuses a d below the kit's minimum, w under 2 um, s under 2.1 um, any size off the 0.01 um grid and a turn count that is no whole number, and it fails when the drawn d differs from the given one by more than 0.1 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - LA
     - left pin (the lower x)
   * - LB
     - right pin
   * - VSS
     - substrate ring, the inductor's substrate terminal

The schematic line has the three terminals that the kit's LVS deck extracts, with the sizes as the deck reads them: ``XL1 LA LB VSS inductor2 w=6u s=2.5u d=80u nr_r=2``. The deck reads s 4 nm narrow on the 45 degree gaps and d up to 0.06 um wide, within its 5 % tolerance and signoff's 1 %.

Model
~~~~~

The kit has no inductor model. ``heslopecells/models/inductor.py`` computes a lumped pi-model of each set from the PCell's drawn polygons and writes it as the ngspice subcircuit ``inductor2 p m sub`` (the kit symbol's port order) in ``models/inductor2.spice`` (``make inductor-model``, which writes one branch of an ``.if`` chain per set of the catalogue). The subcircuit stops ngspice on a set it does not hold, because a default would silently give some other inductor. Between p and m it holds the series inductance L_s, R_DC, a skin branch R_1 parallel to L_1 and the turn capacitance C_p. Each end has C_ox/2 to an inner node, which has 2 R_sub parallel to C_sub/2 to sub. With ``oxide=0`` the end branches are left out, for a netlist that holds them as wiring.

The geometry is read as a current path. Each metal polygon is turned into centre-line segments by pairing every edge with the edge across the track (at a mitred 45 degree bend the outer and inner corners lie on the bisector), and the segments are joined from LA to LB, changing layer only at a TopVia2 array. A gap, a missing pin or a stray track stops the reading.

- L_s is Greenhouse's sum over the segments ("Design of Planar Rectangular Microelectronic Inductors", self and mutual inductance): each segment's self partial inductance, (mu0/2pi) l [ln(2l/(w+t)) + 0.50049 + (w+t)/3l], and twice the mutual inductance of every pair, signed by their current directions. Parallel pairs take the closed form of Neumann's integral at the geometric mean distance of their sections, which includes the height between TopMetal1 and TopMetal2. Pairs at 45 and 135 degrees take Neumann's integral by Gauss-Legendre quadrature, checked against Grover's closed form for filaments that meet at a point.
- R_DC is the ITF sheet resistance (0.011 ohm/sq for TopMetal2, 0.018 ohm/sq for TopMetal1) over each segment's centre-line length and width, and 1.1 ohm a TopVia2 cut with each array's cuts in parallel. At frequency f each metal segment carries its current in a skin under the top face and under the bottom face, t_eff = 2 delta (1 - exp(-t/(2 delta))) with delta = sqrt(rho/(pi f mu0)), each face as in "Physical modeling of spiral inductors on silicon" (Section II), whose single-face form would give about 1.7 times the resistance at 10 GHz. R_1 and L_1 turn over at 3.72 GHz, where delta is half of TopMetal2's thickness, and R_1 is set so that the series branch has R(10 GHz). L_1's share at 10 GHz is taken out of L_s, so the branch has the Greenhouse inductance there. R_DC follows tc1 = 0.00353 /K, the kit's figure for aluminium wiring, and R_1 half of it, since a skin-limited resistance goes with the square root of resistivity.
- C_ox is Sakurai and Tamaru's line over a plane ("Simple formulas for two- and three-dimensional capacitances"), eps_eff eps0 [1.15 A/h + 1.40 (t/h)^0.222 P], for each layer at the height h of its bottom over the substrate (11.63 um for TopMetal2 and 6.83 um for TopMetal1 in the ITF stack) and the permittivity of the dielectrics below it taken in series. A is the metal's area and P the outline left when the gaps between turns are closed, because a neighbour one space away screens the edge that faces it.
- R_sub and C_sub take the footprint as a disk of the outer diameter D on a half space of silicon, R_sub = rho/(2D) and C_sub = eps_si eps0 rho/R_sub, with rho = 0.5 ohm m and eps_si = 11.9 from the kit's openEMS inductor example (IHP SG13G2 openEMS example SG13_Octagon_L2n0, stack definition), since the ITF has no substrate.
- C_p is the overlap of the TopMetal1 underpass and leads under TopMetal2 across the oxide between them (the C_s of "Physical modeling of spiral inductors on silicon", Section II), and the side walls of adjacent parallel tracks, eps t l/s, each weighed by the square of the share of the path between its two conductors.

``heslopecells/extract/inductor.py`` (part of ``make layouts``) is the project's own extraction of the inductor cells, which signoff simulates in place of Magic's, since Magic cannot extract an inductor. It reads the same path from the layout, writes the device line with the sizes that the kit's deck reads and ``oxide=0``, and places the oxide and substrate branches beside it, so that the netlist holds the winding's capacitance as wiring. The substrate terminal goes to the labelled ring that taps the substrate around the marker, and without one to an inner node.

The sign-off sets, with the model's figures from ``python -m heslopecells.models.inductor --print`` and the bench at tt, both on commit 595c73b (L and Q with LB grounded, Q over the five corners). The first eight sets give the figures of commit cc2f15f there to the digits shown, and the first four those of commit 4b96538.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - L at 10 GHz (nH)
     - R_DC / R at 10 GHz (ohm)
     - Q at 10 GHz, tt (corners)
     - Self-resonance (GHz)
     - Size (um)
   * - inductor_w6_s2p1_d80_n1
     - one turn, near L_B and L_M
     - 0.193
     - 0.632 / 1.286
     - 9.2 (8.2 to 11.0)
     - 134.5
     - 157.64 x 160.64
   * - inductor_w6_s2p5_d80_n2
     - two turns, near L_B and L_M
     - 0.669
     - 1.915 / 3.256
     - 11.5 (10.1 to 13.9)
     - 58.0
     - 174.66 x 177.66
   * - inductor_w8_s2p5_d100_n2
     - two wide turns, near L_CH
     - 0.859
     - 1.582 / 2.821
     - 15.3 (13.6 to 18.1)
     - 45.5
     - 202.66 x 205.66
   * - inductor_w4_s2p1_d80_n3
     - three turns, near L_F
     - 1.540
     - 4.699 / 7.622
     - 9.5 (8.4 to 11.3)
     - 34.0
     - 178.08 x 181.08
   * - inductor_w6_s2p1_d40_n1
     - one turn, L_E (Q1's emitter)
     - 0.0934
     - 0.389 / 0.792
     - 7.4 (6.5 to 8.8)
     - 243.5
     - 117.64 x 120.64
   * - inductor_w6_s2p1_d124_n1
     - one turn, L_M of the hand sizing
     - 0.320
     - 0.899 / 1.830
     - 10.5 (9.2 to 12.4)
     - 88.7
     - 201.64 x 204.64
   * - inductor_w6_s2p1_d130_n2
     - two turns, L_B and L_F of the hand sizing
     - 1.240
     - 2.514 / 4.477
     - 12.6 (11.2 to 14.8)
     - 35.3
     - 223.86 x 226.86
   * - inductor_w6_s2p1_d140_n2
     - two turns, L_CH (input shunt)
     - 1.372
     - 2.636 / 4.724
     - 12.5 (11.1 to 14.6)
     - 32.8
     - 233.86 x 236.86
   * - inductor_w6_s2p1_d123_n1
     - one turn, L_M (output tank)
     - 0.317
     - 0.893 / 1.818
     - 10.4 (9.2 to 12.4)
     - 89.4
     - 200.64 x 203.64
   * - inductor_w6_s2p1_d132_n2
     - two turns, L_F (output series branch)
     - 1.266
     - 2.539 / 4.526
     - 12.6 (11.2 to 14.8)
     - 34.8
     - 225.86 x 228.86
   * - inductor_w6_s2p1_d145_n2
     - two turns, L_B (Q1's base)
     - 1.441
     - 2.697 / 4.848
     - 12.4 (11.1 to 14.5)
     - 31.7
     - 238.86 x 241.86

The three-turn set resonates at 34.0 GHz, below the 40 GHz to which the equalizer's stability row runs. Its oxide capacitance is 55.5 fF, 3.8 times the plate term alone, because at 11.6 um over the substrate the fringe along the winding's outline is as large as the plate, and its turns add 7.4 fF. The equalizer may use that set only where a resonance near 34 GHz leaves its stability row met. The TopVia2 cuts (1.1 ohm each in the ITF) carry 35 % of its R_DC. The two-turn sets of d 130, 132, 140 and 145 um do not reach 40 GHz either. They resonate at 35.3, 34.8, 32.8 and 31.7 GHz, with oxide capacitances of 70.1, 70.9, 74.0 and 76.0 fF (3.2 times the plate term alone) and turn capacitances of 6.6, 6.7, 7.1 and 7.3 fF. The equalizer may use them only where a resonance near 35 or 32 GHz leaves its stability row met.

Against Mohan's modified Wheeler and current-sheet forms for an octagon ("Simple Accurate Expressions for Planar Spiral Inductances", Sections II and III), which leave out the leads and underpass, the Greenhouse sum comes out 1.6 and 5.1 % lower for the one-turn set, 6.1 and 5.6 % for w 6 with two turns, 5.2 and 4.7 % for w 8 with two turns, 8.1 and 7.5 % for three turns, 0.1 and 7.5 % for d 123 and d 124 with one turn, and 5.7 and 6.7 %, 5.6 and 6.7 %, 5.4 and 6.7 % and 5.2 and 6.8 % for d 130, 132, 140 and 145 with two turns (``tests/test_inductor_model.py``). For d 40 with one turn, whose 34 um leads carry a fifth of its L, the sum comes out 4.9 and 5.2 % higher. Concentric rings of the same turns without leads come out 5 to 11 % below Mohan's forms too, so the gap is the formulas' own and not the leads'.

The model leaves out current crowding and the proximity effect between turns, which raise R at 10 GHz above the skin figure in the multi-turn sets, so their Q is optimistic. It leaves out eddy currents in the substrate and in the closed substrate ring (90 to 115 ohm of Metal1 around the winding), the ring's distance (the substrate R is that of a half space), the more conductive epi layer, the change of L with frequency and the dielectric loss of the oxide. Its oxide and substrate branches are compared below with a hand sum and an axisymmetric field solve. It has not been compared with a full-wave field solver or a measurement.

Oxide and substrate loss
~~~~~~~~~~~~~~~~~~~~~~~~

The Q floors of the two-turn sets of d 132, 140 and 145 um were written from the hand figure with 20 % allowed for L, the lengths and the substrate loss, and the model misses all three at 85 C. Two estimates that share nothing with the model's oxide and substrate branches tell which of the two is wrong. ``python -m heslopecells.analysis.inductor_loss`` prints both, each as the shunt at LA with LB grounded, set beside the model's own branch on the model's series branch and turn capacitance at 85 C.

- The hand sum gives each segment of the drawn path its capacitance to the substrate from the kit's Magic layer-pair values of the nominal variant (TopMetal2 3.233 aF/um2 and 31.175 aF/um, TopMetal1 5.649 aF/um2 and 37.383 aF/um). The edge term is counted on every side wall that no track of the same layer faces across a gap narrower than the tracks. With LB grounded the voltage falls along the path from LA, so each segment is weighted by the mean square of its voltage, and LA sees 0.332 of the whole capacitance of these sets, where the pi-model puts one half. The substrate behind it is the model's disk of the outer diameter on a half space at the bulk conductivity below.
- The field solve takes each turn as an annulus of its drawn width in TopMetal2, at the radius of the circle with the perimeter of the turn's centre line, over the ITF dielectrics and the silicon of the kit's openEMS example (IHP SG13G2 openEMS example SG13_Octagon_L2n0, stack definition): 3.75 um of epi at 5 S/m over 280 um at 2 S/m, relative permittivity 11.9, with the backside floating. The primitive's substrate ring is the only ground, placed at its nearest distance from the centre. div((sigma + j omega epsilon) grad phi) = 0 is solved on an axisymmetric finite-volume mesh, and the turns' admittance matrix is weighted by the mean product of their voltages at each azimuth. The direct coupling between the turns, which the model keeps in C_p, is taken out, and the leads, which the solve does not hold, are added in proportion to their weighted capacitance. The kit gives the silicon's conductivity at one temperature, so the solve is also run with it divided by 1.5, about the fall of the hole mobility of lightly doped silicon from 27 to 85 C.

The table is the output at commit 565948d, which differs from that at commit 59347b0 only in the hand sum's susceptance of the d 140 set (479.3 uS there). Q is at 10 GHz and 85 C with LB grounded, and its share is the part of Q that the shunt takes. The model's own row reproduces the sign-off bench's figures to four digits.

.. list-table::
   :header-rows: 1

   * - Set
     - Shunt at LA
     - G (uS)
     - B (uS)
     - Share of Q (%)
     - Q
   * - d 140
     - pi-model
     - 152.4
     - 768.0
     - 20.1
     - 11.15
   * -
     - hand sum
     - 88.9
     - 479.4
     - 12.7
     - 12.18
   * -
     - field solve
     - 110.7
     - 783.9
     - 16.9
     - 11.60
   * -
     - field solve, silicon resistivity x 1.5
     - 76.5
     - 770.3
     - 13.8
     - 12.03
   * - d 132
     - pi-model
     - 145.6
     - 732.6
     - 17.9
     - 11.20
   * -
     - hand sum
     - 84.9
     - 457.1
     - 11.3
     - 12.10
   * -
     - field solve
     - 104.0
     - 744.1
     - 14.8
     - 11.62
   * -
     - field solve, silicon resistivity x 1.5
     - 71.9
     - 731.3
     - 12.1
     - 11.99
   * - d 145
     - pi-model
     - 156.7
     - 790.2
     - 21.6
     - 11.09
   * -
     - hand sum
     - 91.4
     - 493.2
     - 13.7
     - 12.20
   * -
     - field solve
     - 112.5
     - 798.9
     - 17.9
     - 11.61
   * -
     - field solve, silicon resistivity x 1.5
     - 77.7
     - 785.1
     - 14.7
     - 12.07

The model is the one at fault. Its pi form puts half of C_ox at LA, where the winding with LB grounded shows a third, and its C_ox of 74.0 fF (d 140) lies 20 % over the 61.5 fF that Magic's values give (the field solve finds 57.1 fF for the two turns alone against Magic's 53.1 fF). Its substrate resistance also has no temperature coefficient, while above the silicon's relaxation frequency (3 GHz at 2 S/m) a higher resistivity lowers the loss. Its branch therefore takes 18 to 22 % of Q at 85 C, where the hand sum takes 11 to 14 % and the field solve 15 to 18 %. The hand sum's conductance is 20 % under the field solve's and its susceptance 40 % under, because the disk formula puts more substrate impedance in series with the oxide than the solve finds, so the field solve is the closer of the two.

Against the hand figures at 85 C (Q 14.44, 14.02 and 14.69 for d 140, 132 and 145, from each row's Q over 1.205), the field solve's Q is 19.7, 17.1 and 21.0 % lower, L, R and C_p of the model included. So the 20 % allowance holds for d 132 and d 140, the d 140 set landing on its floor (11.60), and falls 1 % short for d 145 by the field solve at the kit's room-temperature resistivity. With the resistivity 1.5 times as large, every set clears its floor (12.03, 11.99 and 12.07). A 25 % allowance is not needed for any of them. The rows are judged on the model, so they stay unmet until its oxide branches follow the voltage along the winding. The equalizer was sized on the model as it stands (Equalizer, Elements).

The field solve gives 1.08 times the plate term for a 300 um disk at TopMetal2's height over conducting silicon, the fringe of its edge, and the spreading resistance of a 20 um contact on the silicon within 6 % of rho/(2D) less the ring's share, from a coarse mesh to the default one. A ladder of 400 sections shows 0.335 of its capacitance at one end with the other grounded (``tests/test_inductor_loss.py``). Halving every step of the mesh once more (mesh 0.25, a run at commit 59347b0) lowers the d 140 shunt's conductance by 1.0 % and its susceptance by 1.9 %. Both estimates leave out what the model leaves out besides: current crowding in the turns, the loss in the closed ring and the dielectric loss of the oxide. The field solve treats the octagon as a circle and the square ring as a circle at its nearest distance, which overstates the ring's pull on the field at the corners, and a grounded backside would lower its conductance by 10 to 20 %. The eddy currents that the winding's field drives in the silicon, sigma omega^2 |A|^2 integrated over the silicon with the turns as circular filaments, add 5.5 to 7.1 mohm in series, about 0.1 % of Q.

Layout check
------------

``python3 -m heslopecells.layout_check FILE.gds ...`` (``make check-layout``) reads each top cell's devices and nets from its own klayout.db connectivity (Metal1 to TopMetal2 through their vias, port labels on the pin text layers). It knows five kinds of device: an rppd (PolyRes with its GatPoly heads), an npn13G2 (its TRANS outline), a MOS unit (an Activ polygon that a GatPoly crosses, pmos where it carries pSD, its gate reached through Cont on poly outside the Activ), a cap_cmim (its MIM polygon, with the Metal5 bottom plate and the TopMetal1 over Vmim as terminals) and an inductor (its IND marker, with the metal under its two IND pins as terminals). Inside an IND marker only the pins conduct, because the winding is the device and would otherwise join its two ports.

The rails are VSS and the net of every contacted well ring. A device that reaches a port other than a rail is active, one that reaches only rails (or rails and an open net) is a dummy, and one that reaches neither is reported. The check fails a cell where:

- no closed ptap ring on VSS holds every device in its hole;
- a pmos lies in no NWell, or its NWell holds no closed ntap ring around it, or that ring carries no Cont, or the ring's Metal1 is on no labelled net;
- a row of devices of one kind (devices grouped by overlapping height) lacks a dummy at either end, or holds no active device;
- a cmim array has fewer than three rows, or a unit of its first or last row is not a dummy.
- an inductor does not reach two labelled nets through its two pins. An inductor stands alone and needs no dummies.

A missing or unreadable GDS, a file without exactly one top cell, or a cell without devices fails.

Sign-off
--------

``signoff/primitives.toml`` signs off two or more sizes of each primitive with drc, lvs, pex, a bench of its own and the faults below, at the typical corner and the all-wcs and all-bcs extremes at -40 C and 85 C, on the extracted netlists. Each row's limit was set from the hand calculation in its ``about`` before the bench first ran, with the exceptions below. The cmim deck was run by hand at three corners while it was being debugged, before its rows were committed, and the 3 x 3 array's extracted wiring (4.6 fF) was seen before its wiring allowance was written. The three-turn inductor's self-resonance row was written at 40 GHz from the hand figure and lowered to 33 GHz after the model's own figure (34.0 GHz) was seen, and says so. The inductor's model figures (``--print``) were seen before the bench first ran, after its L and Q rows were written. The same holds for the four sets of d 40, 124, 130 and 140 um. Their two-turn sets' self-resonance rows were written at 40 GHz from the hand figures and lowered to the model's figures less 1 GHz (34.3 and 31.8 GHz) after those were seen. The d 140 set's Q row was written with a floor of 11.6 from the hand figure, lowered to 10.6 after its bench gave 11.15 at 85 C, and restored to 11.6, because a limit is not moved to meet a bench. The other rows that were changed say so. The three sets of d 123, 132 and 145 um came from the sizing study. Their model figures (``--print``) were seen before any of their rows was written, and each row says so. Their L and Q rows were written from the hand figures alone, and their two-turn sets' self-resonance rows at the model's figures less 1 GHz (33.8 and 30.7 GHz). The Q rows of the d 132 and d 145 sets were written with floors of 11.2 and 11.8, lowered to 10.6 and 10.5 after the bench of commit 595c73b gave 11.197 and 11.094 at ss_www_85, and restored to 11.2 and 11.8. The figures below are from the sign-off run of commit 595c73b (SIGNOFF FAIL, 21 cells, 52 rows, 6 faults), in which the Q rows of the d 132 and d 145 sets failed at ss_www_85 and every other check and row passed. The run of commit 59347b0, with the three floors restored, gives every figure of the table to the digits shown, each row read against its report, and ends in SIGNOFF OPEN (21 cells, 52 rows, 6 faults), its only failures the Q rows of the d 132, d 140 and d 145 sets, which stand in ``signoff/pending``. The run of commit 966e38a, with the floors lowered, ended in SIGNOFF PASS, and its figures for the rows of the eight sets signed off before equal those of the run of cc2f15f, as do its figures for the rows of the other primitives. The run of cc2f15f (SIGNOFF PASS, 18 cells, 43 rows, 6 faults) equals the run of 4b96538 for the first four inductor sets and the run of 2d706cc for the other primitives. A mismatch row gives the mean and the mean less and plus three sigma of 40 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Least
     - Greatest
   * - rppd_array_s4_w1_l4 resistance error (%)
     - ±11
     - -0.56
     - -10.27 (ff_bbb_m40)
     - +9.55 (ss_www_85)
   * - rppd_array_p4_w1_l2 resistance error (%)
     - ±10
     - -0.52
     - -9.27 (ff_bbb_m40)
     - +8.65 (ss_www_85)
   * - hbt_pair_nx1 ΔV_BE, mean ± 3σ of 40 samples (mV)
     - ±12
     - mean -0.91
     - -8.72
     - +6.90
   * - hbt_pair_nx4 ΔV_BE, mean ± 3σ of 40 samples (mV)
     - ±12
     - mean -0.30
     - -9.85
     - +9.26
   * - trim DAC OUT1 (1 unit) ratio error (%)
     - -0.6 to +3.7
     - +0.60
     - +0.35 (ss_www_m40)
     - +1.98 (ff_bbb_85)
   * - trim DAC OUT4 (8 units) ratio error (%)
     - -0.6 to +3.7
     - +0.60
     - +0.35 (ss_www_m40)
     - +1.98 (ff_bbb_85)
   * - trim DAC OUT1, mean ± 3σ of 40 samples (%)
     - -9.6 to +11.1
     - mean +0.08
     - -6.48
     - +6.64
   * - trim DAC OUT4, mean ± 3σ of 40 samples (%)
     - -6.0 to +7.5
     - mean +0.41
     - -3.20
     - +4.03
   * - bias mirror OUT1 ratio error (%)
     - -0.7 to +1.7
     - +0.34
     - +0.29 (ss_www_m40)
     - +0.55 (ff_bbb_85)
   * - bias mirror OUT1, mean ± 3σ of 40 samples (%)
     - -2.6 to +3.4
     - mean +0.33
     - -0.93
     - +1.59
   * - comparator load OUT1 ratio error (%)
     - -3.6 to +3.2
     - +0.04
     - -2.50 (ss_www_m40)
     - +2.19 (ff_bbb_85)
   * - comparator load OUT1, mean ± 3σ of 40 samples (%)
     - -12.8 to +12.9
     - mean +0.28
     - -7.92
     - +8.48
   * - comparator tail OUT1 ratio error (%)
     - -3.4 to -0.2
     - -1.76
     - -2.29 (ss_www_m40)
     - -1.22 (ff_bbb_85)
   * - comparator tail OUT1, mean ± 3σ of 40 samples (%)
     - -5.3 to +1.7
     - mean -1.95
     - -4.35
     - +0.46
   * - cmim_array_3x3_w4p4_l4p4 capacitance error (%)
     - -10.5 to +13.5
     - +1.74
     - -8.05 (ff_bbb_m40)
     - +11.52 (ss_www_85)
   * - cmim_array_4x4_w6p5_l6p5_s8_8 PLUSA capacitance error (%)
     - -10.5 to +13
     - +1.58
     - -8.28 (ff_bbb_m40)
     - +11.44 (ss_www_85)
   * - cmim_array_4x4_w6p5_l6p5_s8_8 PLUSB capacitance error (%)
     - -10.5 to +13
     - +1.57
     - -8.29 (ff_bbb_m40)
     - +11.44 (ss_www_85)
   * - cmim_array_4x4_w6p5_l6p5_s8_8 PLUSA / PLUSB - 1, mean ± 3σ of 40 samples (%)
     - ±0.45
     - mean +0.03
     - -0.23
     - +0.28
   * - inductor_w6_s2p1_d80_n1 L at 10 GHz (nH)
     - 0.172 to 0.273
     - 0.193
     - 0.192 (ss_www_m40)
     - 0.193 (ss_www_85)
   * - inductor_w6_s2p1_d80_n1 Q at 10 GHz
     - 6.6 to 15.6
     - 9.24
     - 8.15 (ss_www_85)
     - 10.99 (ss_www_m40)
   * - inductor_w6_s2p1_d80_n1 self-resonance (GHz)
     - at least 40
     - 134.5
     - 134.5
     - 134.5
   * - inductor_w6_s2p5_d80_n2 L at 10 GHz (nH)
     - 0.585 to 0.860
     - 0.669
     - 0.668 (ss_www_m40)
     - 0.671 (ss_www_85)
   * - inductor_w6_s2p5_d80_n2 Q at 10 GHz
     - 8.6 to 20.3
     - 11.55
     - 10.12 (ss_www_85)
     - 13.87 (ss_www_m40)
   * - inductor_w6_s2p5_d80_n2 self-resonance (GHz)
     - at least 40
     - 58.0
     - 58.0
     - 58.0
   * - inductor_w8_s2p5_d100_n2 L at 10 GHz (nH)
     - 0.728 to 1.071
     - 0.859
     - 0.858 (ss_www_m40)
     - 0.860 (ss_www_85)
   * - inductor_w8_s2p5_d100_n2 Q at 10 GHz
     - 12.2 to 28.9
     - 15.35
     - 13.59 (ss_www_85)
     - 18.13 (ss_www_m40)
   * - inductor_w8_s2p5_d100_n2 self-resonance (GHz)
     - at least 40
     - 45.5
     - 45.5
     - 45.5
   * - inductor_w4_s2p1_d80_n3 L at 10 GHz (nH)
     - 1.294 to 1.903
     - 1.540
     - 1.537 (ss_www_m40)
     - 1.543 (ss_www_85)
   * - inductor_w4_s2p1_d80_n3 Q at 10 GHz
     - 8.2 to 19.3
     - 9.50
     - 8.35 (ss_www_85)
     - 11.34 (ss_www_m40)
   * - inductor_w4_s2p1_d80_n3 self-resonance (GHz)
     - at least 33
     - 34.0
     - 34.0
     - 34.0
   * - inductor_w6_s2p1_d40_n1 L at 10 GHz (nH)
     - 0.0754 to 0.1197
     - 0.0934
     - 0.0930 (ss_www_m40)
     - 0.0939 (ss_www_85)
   * - inductor_w6_s2p1_d40_n1 Q at 10 GHz
     - 4.6 to 11.0
     - 7.38
     - 6.51 (ss_www_85)
     - 8.77 (ss_www_m40)
   * - inductor_w6_s2p1_d40_n1 self-resonance (GHz)
     - at least 40
     - 243.5
     - 243.5
     - 243.5
   * - inductor_w6_s2p1_d124_n1 L at 10 GHz (nH)
     - 0.290 to 0.460
     - 0.320
     - 0.319 (ss_www_m40)
     - 0.321 (ss_www_85)
   * - inductor_w6_s2p1_d124_n1 Q at 10 GHz
     - 7.8 to 18.4
     - 10.46
     - 9.24 (ss_www_85)
     - 12.42 (ss_www_m40)
   * - inductor_w6_s2p1_d124_n1 self-resonance (GHz)
     - at least 40
     - 88.7
     - 88.7
     - 88.7
   * - inductor_w6_s2p1_d130_n2 L at 10 GHz (nH)
     - 1.039 to 1.528
     - 1.240
     - 1.238 (ss_www_m40)
     - 1.242 (ss_www_85)
   * - inductor_w6_s2p1_d130_n2 Q at 10 GHz
     - 11.2 to 26.4
     - 12.61
     - 11.20 (ss_www_85)
     - 14.81 (ss_www_m40)
   * - inductor_w6_s2p1_d130_n2 self-resonance (GHz)
     - at least 34.3
     - 35.3
     - 35.3
     - 35.3
   * - inductor_w6_s2p1_d140_n2 L at 10 GHz (nH)
     - 1.135 to 1.669
     - 1.372
     - 1.370 (ss_www_m40)
     - 1.374 (ss_www_85)
   * - inductor_w6_s2p1_d140_n2 Q at 10 GHz
     - 11.6 to 27.4 (unmet)
     - 12.51
     - 11.15 (ss_www_85)
     - 14.61 (ss_www_m40)
   * - inductor_w6_s2p1_d140_n2 self-resonance (GHz)
     - at least 31.8
     - 32.8
     - 32.8
     - 32.8
   * - inductor_w6_s2p1_d123_n1 L at 10 GHz (nH)
     - 0.287 to 0.456
     - 0.317
     - 0.316 (ss_www_m40)
     - 0.318 (ss_www_85)
   * - inductor_w6_s2p1_d123_n1 Q at 10 GHz
     - 7.8 to 18.4
     - 10.44
     - 9.22 (ss_www_85)
     - 12.40 (ss_www_m40)
   * - inductor_w6_s2p1_d123_n1 self-resonance (GHz)
     - at least 40
     - 89.4
     - 89.4
     - 89.4
   * - inductor_w6_s2p1_d132_n2 L at 10 GHz (nH)
     - 1.058 to 1.556
     - 1.266
     - 1.263 (ss_www_m40)
     - 1.268 (ss_www_85)
   * - inductor_w6_s2p1_d132_n2 Q at 10 GHz
     - 11.2 to 26.6 (unmet)
     - 12.59
     - 11.197 (ss_www_85)
     - 14.77 (ss_www_m40)
   * - inductor_w6_s2p1_d132_n2 self-resonance (GHz)
     - at least 33.8
     - 34.8
     - 34.8
     - 34.8
   * - inductor_w6_s2p1_d145_n2 L at 10 GHz (nH)
     - 1.183 to 1.740
     - 1.441
     - 1.439 (ss_www_m40)
     - 1.444 (ss_www_85)
   * - inductor_w6_s2p1_d145_n2 Q at 10 GHz
     - 11.8 to 27.8 (unmet)
     - 12.43
     - 11.09 (ss_www_85)
     - 14.48 (ss_www_m40)
   * - inductor_w6_s2p1_d145_n2 self-resonance (GHz)
     - at least 30.7
     - 31.7
     - 31.7
     - 31.7

Every mirror row lies within its hand figure and allowance. The systematic error of a mirror comes from the drain voltages that differ between input and output, which the ``about`` of each row works out from the square law and the kit's single-unit curves. The DAC's systematic error runs at about 80 % of the hand figure, because the cascode-node offsets are 20 % smaller than the hand linearisation gives, and its input cascode sits at a V_DS of about 0.12 V at ff_bbb_85, at the edge of saturation, which gives the +2 % there. The hand mismatch figures, Pelgrom's law with the kit's own mismatch parameters (a threshold shift of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos over the square root of the gate area, a mobility factor of 0.5 % um and 0.33 % um, and width and length shifts of 4 nm and 2 nm that do not scale with area), run about 10 % high for the DAC and 14 % high for the bias mirror against 300 samples of the schematics (a run of commit 154c7e0), because the kit's current moves only 0.57 to 0.87 % for 1 % of length and the DAC's cascode lowers each unit's threshold sensitivity. The comparator load's sigma of 2.85 % is large against the comparator's 4-bit offset trim (Design review of the architecture, S6), and a w 4, l 2 unit would halve it.

The cmim figures differ from the hand calculation by the extracted wiring alone, +1.74 % on the 3 x 3 array and +1.58 % on each half of the split, within the 3.7 % and 3.0 % that the kit's Magic coefficients bound it by. The kit scales only the area term at the corners (1.1 at wcs, 0.9 at bcs). The checkerboard gives both halves of the split the same wiring to within 0.005 %.

The inductors' L at 10 GHz lies from 6.3 % under the current-sheet figure (d 123 and d 124, one turn) to 5.3 % over it (d 40, one turn, whose leads carry a fifth of its L), within the hand rows. Their Q at tt runs from 5 % over the hand figure (d 40, whose L is over the formula's) to 30 % under it (d 145, two turns), although the model's R at 10 GHz lies within 4 % of the hand R. The difference is the loss in the oxide and substrate branches, whose capacitance the hand figure took as the plate term alone, and which grows with the winding's outline against its L. The three-turn set's Q at 85 C (8.35) is 2 % over its row's floor, and the d 130 set's (11.201) is on its floor of 11.2. The d 140, d 132 and d 145 sets' Q at 85 C (11.15, 11.197 and 11.09) lie under their hand floors of 11.6, 11.2 and 11.8, where the same branches take 22, 19 and 23 % of Q at tt (16.0, 15.6 and 16.2 without them against 12.5, 12.6 and 12.4). Each of the three floors was lowered after its bench to the bench's figure less 5 % and has been restored as first written. The three rows are unmet and stand in ``signoff/pending``. The model's branches, not the hand allowance, are found at fault (Inductor, Oxide and substrate loss).

The simulated rppd body is 0.59 % below the kit's own figure at tt because the kit's rppd subcircuit widens the segment by 0.006 um and the r3_cmc model widens it again by its own xw of 0.006 um. The kit's npn13G2 mismatch scales the area of every device by agauss(1, 0.1) whatever its Nx, so a larger Nx does not match better in simulation.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - guard_ring_deleted
     - patch to ``draw_substrate_ring`` that drops the ring's Activ
     - layout check (no closed substrate ring)
   * - rppd_dummy_deleted
     - patch to ``rppd_array`` that drops the right-hand dummy
     - lvs, and the layout check
   * - hbt_dummy_deleted
     - patch to ``hbt_pair`` that drops the right-hand dummy
     - layout check (LVS drops a shorted dummy)
   * - well_ring_deleted
     - patch to ``draw_well_ring`` that draws no ntap ring, leaving the NWell
     - layout check (no closed well ring around the pmos of both pmos mirrors)
   * - mirror_spacing
     - patch to ``mos_mirror`` that sets the unit spacing to 0.2 um, under the kit's Activ space (Act.b, 0.21 um)
     - drc
