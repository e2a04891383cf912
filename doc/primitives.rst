Primitives
==========

Each primitive is a Python function of its sizes that returns a klayout.db cell, drawn from the kit's SG13_dev PCells and the project's own wiring, and a second function that writes the matching SPICE subcircuit from the same sizes. A cell is drawn once per layout and named from its sizes, so the same sizes always give the same cell. Ports are labelled on the metal's pin text layer (datatype 25) in the top cell. Spacings and enclosures come from the kit's own rule table, not from numbers typed into the code.

Substrate ring
--------------

``draw_substrate_ring`` places a closed ptap ring of Activ, pSD, Cont and Metal1 around a given box, 0.78 um wide (the kit's smallest ptap), with pSD 0.03 um beyond Activ and one row of contacts at minimum pitch. The VSS label lies on the ring's Metal1. A ring holds no device, which LVS refuses, so it is signed off inside the other two primitives.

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

Layout check
------------

``python3 -m heslopecells.layout_check FILE.gds ...`` (``make check-layout``) reads each top cell's devices and nets from its own klayout.db connectivity (Metal1 to TopMetal2 through their vias, port labels on the pin text layers). It knows four kinds of device: an rppd (PolyRes with its GatPoly heads), an npn13G2 (its TRANS outline), a MOS unit (an Activ polygon that a GatPoly crosses, pmos where it carries pSD, its gate reached through Cont on poly outside the Activ) and a cap_cmim (its MIM polygon, with the Metal5 bottom plate and the TopMetal1 over Vmim as terminals).

The rails are VSS and the net of every contacted well ring. A device that reaches a port other than a rail is active, one that reaches only rails (or rails and an open net) is a dummy, and one that reaches neither is reported. The check fails a cell where:

- no closed ptap ring on VSS holds every device in its hole;
- a pmos lies in no NWell, or its NWell holds no closed ntap ring around it, or that ring carries no Cont, or the ring's Metal1 is on no labelled net;
- a row of devices of one kind (devices grouped by overlapping height) lacks a dummy at either end, or holds no active device;
- a cmim array has fewer than three rows, or a unit of its first or last row is not a dummy.

A missing or unreadable GDS, a file without exactly one top cell, or a cell without devices fails.

Sign-off
--------

``signoff/primitives.toml`` signs off two sizes of each primitive with drc, lvs, pex, a bench of its own and the faults below, at the typical corner and the all-wcs and all-bcs extremes at -40 C and 85 C. Each row's limit was set from the hand calculation in its ``about`` before the bench first ran. The figures below are from the sign-off run of commit 0aa4e44 (SIGNOFF PASS).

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
