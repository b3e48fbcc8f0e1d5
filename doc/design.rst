Design
======

A cell starts as a Boolean expression and ends as a GDS layout, a LEF abstract, Liberty at two corners, a Verilog model and a datasheet, all rebuilt from cells/N.toml. This page describes what is built so far: the networks of the sp, bridge and bdd styles, their exhaustive check, the klayout.db placer-router, characterisation and the views, the cells, the allcells block and the peakfind comparison. The list of what is not built yet is signoff/pending.

Networks
--------

The expression is written in the notation of "Transistor Networks and CMOS Logic Gates" (Section 9.2): identifiers, ``*`` for AND, ``+`` for OR, ``!`` for NOT and parentheses. A gate is written ``!( ... )``. The function under the outer inversion, f_pd, is what the pull-down must conduct. We build the truth table of f_pd over all inputs and judge both planes against that table, never against the expression's structure.

The sp style (Sections 9.4 and 9.5) builds the pull-down as the series/parallel tree of the factored form, AND in series and OR in parallel. An expression that is already factored is kept as written. A sum of products is factored by common-literal extraction (Section 9.6), keeping the form with the fewest literals. The pull-up is the graph dual, with series and parallel swapped.

The bridge style (Section 9.5, after Kagaris and Haniotakis) builds each plane on its own from the irredundant SOP of its own set: the pull-down from the on-set of f_pd, the pull-up from its off-set, whose products name the inputs that turn PMOS switches on at 0. For a function that is negative unate in every input, each SOP is the set of minimal true vectors of its plane's function, so it is found from the truth table and not from the expression as written. The products go in one at a time. For each, we list every output-to-rail path that takes each of its literals once, over switches already in the graph or new ones to existing or new nodes, and take the path that adds fewest switches. An insertion stands only if every simple output-to-rail path of the new graph holds some product of the plane, so no path conducts outside the function; otherwise the next cheapest path is tried, and a path of new switches alone always stands. The plane is built for every order of its products and the one with fewest switches, then fewest nodes, is kept. Past 720 orders (more than 6 products) we try the SOP's own order and a seeded sample of 719 others, and ``net`` says so. The insertions are a heuristic and can come out larger than the sp form: with all 24 orders, !(a*c + a*d + b*c + d*e) gives a pull-up of 7 switches against sp's 6. Each plane is therefore compared with the sp form's plane and replaced by it when that has fewer switches, which ``net`` also prints. The search of one plane stops after 5,000,000 steps of its walks, with status 2 and nothing written. br5oi_1's planes take about 9,000 steps each, and the pull-up of !(a1*a2 + b1*b2 + c1*c2), with 8 products, about 880,000, for which ``net`` took 9 s here. A plane is series/parallel when series and parallel reduction leaves one switch, and otherwise a planar or non-planar bridge by networkx's planarity test on the graph with an edge from Y to the rail. Its bridge arcs are the switches of what that reduction leaves with no end at Y, the rail or a node that splits the plane. The network report (build/net/N.json) gives each plane's SOP, where the plane came from, its form, bridge arcs and the orders tried. For aoi32_1's function the method finds series/parallel planes only, with 10 transistors, the same as sp.

The bridge style builds br5oi_1 = !(a*b + a*e*d + c*d + c*e*b) from f_pd = AB + ADE + BCE + CD and from the off-set's !A!C + !A!D!E + !B!C!E + !B!D. Both planes are five-switch planar bridges with E across, 10 transistors against the 16 of the sp form. In the pull-down A and C are at the output and B and D at the rail. In the pull-up the products !A!C and !B!D must each be a path, so A and B are at the output and C and D at the rail.

.. list-table::
   :header-rows: 1

   * - plane
     - switches (gate: terminals)
   * - pull-down, NMOS
     - A: Y-net1, B: net1-VSS, C: Y-net2, E: net2-net1, D: net2-VSS
   * - pull-up, PMOS
     - A: Y-net3, C: net3-VDD, B: Y-net4, E: net4-net3, D: net4-VDD

The bdd style (Section 9.7) builds each plane from the ROBDD of its own function, the pull-down from f_pd and the pull-up from f. Every BDD node is a node of the plane, the root is Y, terminal 1 is the rail, and arcs to terminal 0 are dropped. Arc-1 of a node on x is a switch that conducts at x = 1, arc-0 one that conducts at x = 0. An NMOS switch that conducts at x = 0, or a PMOS switch that conducts at x = 1, takes its gate from an inverter inside the cell. There is one inverter for each input however many switches it feeds, and its output net is named after the literal (CN for !C).

The Theorem lets one arc become a wire without changing the function of its own node. Applied to each plane's own function, it makes arc-1 a candidate at a node that is negative unate in its variable, and arc-0 at a node that is positive unate in it. That is Table 9.4 with both of its columns read in the output f, because the pull-down's function f_pd has the opposite sense. ``expr.unateness`` answers that for a node's truth table, and a binate node has no candidate. Our gates are negative unate in every input, so f_pd is positive unate in every input and the candidates are exactly the switches that would need an inverter: every arc-0 of the pull-down and every arc-1 of the pull-up. The Theorem looks at one node only, and the Corollary asks for every substitution to be checked on the whole network. We name the arcs T1, T2, ... in a depth-first walk from the root, 1-arc first, and try the candidates one at a time in that order. A candidate becomes a wire, which joins its node to its child, only if the plane then still conducts on exactly the vectors of its function. Otherwise it stays a switch, and the report gives a vector on which the wire would let the plane conduct wrongly. This check takes all vectors at once, as the bits of one integer (``network.plane_table``), and a test compares it with the vector-by-vector walk of the exhaustive check on 200 random planes. The finished network then goes through the exhaustive check like every other.

For !(a*b + c*d) in the order A, B, C, D the pull-down's candidates are T3, arc-0 of B, and T6, arc-0 of A. T3 as a wire would let B alone conduct (A=0, B=1, C=0, D=0), a false path of the kind that the chapter shows for its arc T3 in Figure 9.21, so it stays a switch on !B. T6 then becomes a wire. Both candidates of the pull-up become wires, and the network has 11 transistors.

Both planes take one variable order. We try every order up to 6 inputs (720 orders), and past that the natural order and a seeded sample of 719 others, as the bridge style does, and ``net`` says so. The order kept has the fewest transistors, inverters included, then the lowest stack, then comes first. ``net`` prints the order and every candidate with its plane, node, arc, the node's unateness and its verdict, and build/net/N.json holds the same. A 7-input gate such as !(a*b*c + d*e + f*g) takes about 3 s and the 8-input !(a*b + c*d + e*f + g*h) about 7 s, in runs of this change on one core.

bd5oi_1 is br5oi's function in the bdd style. Its order is A, D, B, C, E, with 22 switches and an inverter for C, 24 transistors, and a stack of 4 in each plane. Of its ten candidates eight become wires. T6 of the pull-down (arc-0 of C) would conduct at A=0, B=1, C=1, D=0, E=0, and T13 of the pull-up (arc-1 of C) at A=1, B=0, C=0, D=1, E=1. With substitutions alone, every one of the 120 orders leaves at least two candidates as switches, so no order gets by without an inverter. Node duplication, which the chapter gives as the remedy, is not built. Nor is the removal of switches that other paths dominate, which Section 9.7 also shows (its path P3). A scratch run of this change that removed switches one at a time, each kept out only when the whole plane still passed, brought bd5oi_1 to 16 transistors in the order A, B, C, E, D, with an inverter for B. tests/test_bdd.py keeps that as an expected failure.

The table compares the three styles on br5oi's function. It is written by ``python -m tunedgatecells.styles.compare``, and a test holds it to a fresh run. sp5oi_1 will be drawn from the sp form, A*(B + D*E) + C*(B*E + D).

.. include:: styles_br5oi.rst

The exhaustive check walks all 2^n vectors. For each vector the pull-down must conduct exactly when f_pd is 1, and the pull-up exactly when f_pd is 0. It reports the transistor count, the stack height of each plane (the longest simple output-to-rail path whose switches can all be on together) and every failing vector. A network that fails is still written, with ``net`` exiting with status 1, so that a damaged network reaches LVS. ``make networks`` then fails unless the cell is a listed miss in tests/cases/misses.toml. Python exits with status 1 on an uncaught exception too, so every command turns an unexpected error into status 2 with a one-line reason, and the Makefile's rule for a network deletes the cell's CDL and report first and goes on past status 1 only when the fresh report says FAIL.

``net`` refuses, with status 2 and nothing written, a garbled expression, an unknown style, more than 8 inputs, a gate without the outer inversion, a function that is not negative unate in every input, and a function that the kit already has at the same drive (``!(a*b + c)`` named foo_1 is sg13g2_a21oi_1). When cells/N.toml exists and the command names another expression, style or drive, ``net`` also stops with status 2, because the next ``make`` would silently rebuild the old function. ``--replace`` rewrites the TOML. A new cell also gets cells/N.cdl, the schematic that LVS uses, so that extraction works before the first ``make accept``.

For aoi32_1 = !(a1*a2*a3 + b1*b2) the pull-down is the series chain A1-A2-A3 in parallel with B1-B2, and the pull-up is A1||A2||A3 in series with B1||B2.

.. list-table::
   :header-rows: 1

   * - figure
     - aoi32_1
     - oai32_1
     - aoi222_1
     - br5oi_1
   * - transistors
     - 10
     - 10
     - 12
     - 10
   * - pull-down stack
     - 3
     - 2
     - 2
     - 3
   * - pull-up stack
     - 2
     - 3
     - 3
     - 3

For oai32_1 = !((a1+a2+a3)*(b1+b2)) the pull-down is A1||A2||A3 in series with B1||B2, and the pull-up is the chain A1-A2-A3 in parallel with the chain B1-B2. For aoi222_1 = !(a1*a2 + b1*b2 + c1*c2) the pull-down is three chains of two in parallel, and the pull-up is A1||A2, B1||B2 and C1||C2 in series.

Layout
------

The placer-router draws one NMOS row and one PMOS row in the template of the specification. Every input has at most one NMOS and one PMOS device on a shared vertical gate. For each gate order the placer turns every device both ways and keeps, for each row, the turnings with the fewest diffusion breaks. Where two neighbouring devices in a row share no terminal, the row breaks: each side ends in a contacted region of its own, and the two gates stand 1.02 µm apart, two contacted row ends and the Act.b space. A row breaks only there, and the other row may run on unbroken. A diffusion region that joins two devices of a series chain gets no contact. Every other region gets one contact.

A row end that no other device of its row reaches, which only a damaged network has, also gets a contact, so that the damaged cell reaches LVS. A gate with a device in one row only keeps its column and its input strip, but its poly stops at its pad in the channel. The other row breaks at that column: its diffusion ends on both sides, and each of the two gate gaps takes half of a break, the contacted row end and half of Act.b, 0.51 µm. Such a gate comes from a damaged network, such as br5oi_1 with its bridge arc removed, whose E then has a PMOS device only. The placer draws that cell in 7 sites, clean in the kit's DRC and abutment, and signoff's LVS then finds the missing device.

The template leaves one horizontal track between the diffusions, so the input pins do not sit on contacts in that channel. Each input is instead a vertical Metal1 strip, 0.21 µm wide, centred on its own Metal2 track and crossing the rows at y = 1.26, 1.68 and 2.10 µm. The gate's poly contact sits under the strip at y = 1.68 µm. Contacted gates have a pitch of 0.51 µm and Metal2 tracks one of 0.48 µm, so each gate drifts 0.03 µm against its track. The placer first keeps every gate within 0.14 µm of its track, with its poly contact inside the strip and so at most 0.025 µm off the track. Each gate goes as far left as the diffusion rules allow and as keeps its poly, pad included, 0.18 µm (Gat.b) from that of the gate before it. If no layout of the width being tried passes that way, the placer tries the same width again with stretched gates. A gate may then lie further right of its track, and Gat.b may push its poly contact up to 0.075 µm right of the track. A pushed contact gets a Metal1 patch of its own, on the pin, and 0.075 µm keeps that patch 0.18 µm from the Metal1 of a Via1 on the next track in either orientation. Where stretching runs out too, the placer skips a track and widens the gap between two gates. The output Y takes a free track and runs as a strip from the NMOS contacts to the PMOS contacts, and further down or up where a Y wire in an outer lane ends on it.

Diffusion contacts and their Metal1 stay below y = 0.935 µm in the NMOS and above y = 2.425 µm in the PMOS, which keeps the pin rows free. The PMOS side has two horizontal Metal1 lanes. The inner lane is level with the low contacts and the outer lane lies between the contacts and the VDD rail. Rail contacts drop straight to their rail. Where an inner lane passes under a VDD contact, that contact moves up. A net is routed along the lanes, changing lane at its own contacts, so that no lane crosses another net's vertical Metal1. A Y contact blocks the inner lane only on the output strip. Elsewhere it reaches only the lanes of its own wires, sitting low or high like any other net's contact, so another net can pass it in the other lane. The bridge of br5oi_1 cannot be routed without that.

Below y = 0.935 µm the NMOS side has room for one lane only, and a row in which two nets alternate contacts (Y and the node under the A group in oai32_1) cannot be routed in one lane. One of the two nets must then pass between the other's contacts and the VSS rail. A lane there that runs beside the rail for more than 1 µm needs the 0.22 µm of M1.e from it and then misses the contact above by 5 nm. A lane that dips closer to the rail for shorter runs would pass the kit's deck, but the placer does not draw one. It has a second NMOS mode instead, which gives up the lowest pin row. The input strips then start at y = 1.535 µm and cross only the rows at 1.68 and 2.10 µm, two access points each. The NMOS side then mirrors the PMOS side: an outer lane at y = 0.44 to 0.65 µm, 0.22 µm above the rail, with low contacts that touch it, and an inner lane at y = 1.07 to 1.33 µm, level with high contacts. A VSS contact moves down where an inner lane passes over it.

The placer tries gate orders, track choices and lane choices in a fixed order: narrowest cell first, then one NMOS lane before two, then gates near their tracks before stretched ones, then fewest breaks. The fewest breaks of each gate order come from one pass along the row, and a group of orders is listed only when its breaks can fit the width being tried. The search is bounded by counts. It stops with an error after 100,000 listed gate orders and turnings or 1,000,000 tried gate placements, which lets the other generator take the cell. It keeps the first layout that passes its own check of Metal1 nets and gate poly against the kit's M1.b and Gat.b values, in which the Metal1 of every net must also be one piece and every uncontacted region must be a series node. The kit's DRC deck is the real judge.

An AOI with a one-input group has Y at both ends of its NMOS row, around the VSS contact of the single device, so it needs the second NMOS lane. Its PMOS row alternates VDD and the node under the larger group, so every gap has the contacted pitch. In !(a1*a2*a3*a4 + b1) the five gates drift 0.035, 0.065, 0.095, 0.125 and 0.155 µm right of tracks 1 to 5. B1 is then past the reach of an unstretched gate, and with its contact inside the strip its pad would come 0.015 µm too close to that of A4. Without stretched gates the placer skipped a track and drew this shape in 8 sites. B1 is now stretched, with its contact 0.04 µm right of its track, and the cell fills 7 sites, inputs + 2, like the kit's a21oi_1 and a22oi_1. The placer tests draw three such shapes, none of them a library cell. The table gives their widths from those tests. The two larger also passed signoff's drc, lvs, abutment and lef in a scratch configuration of this change.

.. list-table::
   :header-rows: 1

   * - function
     - inputs
     - sites
     - NMOS lanes
     - stretched gates
   * - !(a1*a2 + b1)
     - 3
     - 5
     - 2
     - none
   * - !(a1*a2*a3 + b1)
     - 4
     - 6
     - 2
     - none
   * - !(a1*a2*a3*a4 + b1)
     - 5
     - 7
     - 2
     - B1

We placed the sp networks of all 104 read-once AND/OR shapes of 3 to 6 inputs in a scratch sweep of this change that is not kept in the repository. All 104 placed, in at most 31 CPU-seconds each, at inputs + 2 sites (65 shapes), + 3 (35) or + 4 (4), and all 104 passed signoff's drc, lvs, abutment and lef in a configuration of their own. Against the placer without stretched gates, 22 shapes came out one site narrower, each with a stretched gate. !((a*b + c)*(d + e) + f), which stopped at the placement limit before, now places in 10 sites and is the slowest. Of the 7- and 8-input shapes we tried, the sp forms of !(a1*a2+b1*b2+c1*c2+d1), !(a1*a2*a3*a4+b1*b2*b3), nand7 and nand8 place in under 4 seconds, and !(a1*a2+b1*b2+c1*c2+d1*d2) stops at the candidate limit.

.. list-table::
   :header-rows: 1

   * - cell
     - gate order
     - sites
     - NMOS lanes
     - diffusion breaks
   * - aoi32_1
     - A3 A2 A1 B1 B2
     - 7
     - 1
     - none
   * - oai32_1
     - A1 A2 A3 B2 B1
     - 7
     - 2
     - none
   * - aoi222_1
     - A1 A2 B2 B1 C1 C2
     - 9
     - 2
     - PMOS, between B1 and C1
   * - br5oi_1
     - D B E A C
     - 10
     - 2
     - NMOS between B and E, PMOS between B and E and between E and A

For aoi32_1 the NMOS row is VSS, two chain nodes, Y, one chain node and VSS. The PMOS row is VDD, P, VDD, P, Y and P, where P is the node between the A and B groups. P runs in the inner lane from its first to its second contact, under the middle VDD contact, and in the outer lane from its second to its third, over the Y contact. Gates A3 to B1 sit on tracks 1 to 4, Y on track 5 and B2 on track 6. The gap between B1 and B2 is wider than the contacted pitch, and the PMOS Y contact sits in it, on the Y track.

For oai32_1 the NMOS row is Y, N, Y, N, VSS and N, where N is the node between the A and B groups. Y joins its two contacts in the inner lane, over the first N contact, which sits low. N runs in the outer lane from its first contact to its second, under the second Y contact, and in the inner lane from its second to its third, over the VSS contact. The PMOS row is the chain from VDD through A1, A2 and A3 to Y, and then through B2 and B1 back to VDD, with no break.

aoi222_1 is 9 sites (4.32 µm) wide. Its NMOS row runs unbroken through the three chains, as Y, VSS, Y and VSS. In the PMOS row each parallel pair begins and ends on the same node, so the A and B pairs join on their common node and the C pair, which has no node in common with the end of the B pair, starts a new strip. With every gate gap at the contacted pitch, six gates and the Y strip would take 8 sites. The break widens one gap from 0.51 to 1.02 µm, which pushes the last gate 0.51 µm further right, so the cell needs a ninth site. The Y strip sits in the break, on track 6.

br5oi_1 is 10 sites (4.8 µm) wide, against the 8 sites of the kit's a221oi_1 with the same 10 transistors. Each bridge node has three devices, so it reaches two diffusion contacts in its row, and these must be joined past the output and rail contacts between them. In the NMOS row the strip of D and B runs net2, VSS, net1 and breaks, and the strip of E, A and C runs net2, net1, Y, net2. net2 joins its three contacts in the inner lane, over the VSS contact and the first net1 contact, and net1 joins its two in the outer lane, under the first net2 contact of the second strip. In the PMOS row the strips are D and B (VDD, net4, Y), E alone (net4, net3) and A and C (Y, net3, VDD). Y joins its two PMOS contacts to the output strip in the inner lane, and net4 and net3 pass above it in the outer lane. The placer tries widths from 7 sites up, and no placement of 9 sites or fewer routes on the lanes and passes its own check. The first that does has three breaks, which put B, E and A 1.02 µm apart, with gates D, B, E, A and C on tracks 1, 2, 3, 5 and 8 and the Y strip on track 9.

The placer-router still has two limits, and each keeps a cell of the statement of work in signoff/pending. It draws at most one device per input in each row, so neither two fingers (aoi32_2) nor a repeated literal (sp5oi_1) can be placed. It refuses a gate net that is not an input, because it draws no internal inverter. A network that breaks one of these rules falls back to lclayout, whose cells fail the pin-access spec, so ``layout`` refuses it. A fault that removes one device reaches LVS because the placer-router draws the damaged cell, which matters for the bridge-arc and T3 faults.

Pin access
----------

An access point is a crossing of a Metal2 track and a horizontal track at which the Metal1 of the technology LEF's default Via1, in either orientation, lies inside the pin's Metal1. ``layout`` counts them, writes build/layout/N.pins.json and refuses a cell in which a signal pin has fewer than 2, and ``make pins`` counts them again on every built GDS. The table shows the cells as ``layout`` counted them in ``make test`` (build/layout/N.pins.json).

.. list-table::
   :header-rows: 1

   * - cell
     - each input
     - Y
   * - aoi32_1
     - 3, at y = 1.26, 1.68 and 2.10 µm
     - 5, at y = 0.84 to 2.52 µm
   * - oai32_1
     - 2, at y = 1.68 and 2.10 µm
     - 4, at y = 1.26 to 2.52 µm
   * - aoi222_1
     - 2, at y = 1.68 and 2.10 µm
     - 4, at y = 1.26 to 2.52 µm

The same counter finds a signal pin with fewer than 2 points in 70 of the kit's 74 logic cells, which is why the template reserves the second pin row. A test compares the counter's result on the kit's a21oi_1 with a count worked out from the rectangles of the kit's LEF.

We compared the counter once with the pin access of OpenROAD 26Q2 on the kit's a21oi_1, placed alone at the origin (tests/test_openroad_access.py, with benches/pins/openroad_access.tcl). OpenROAD also makes off-track points when on-track ones run short, so we count only its points that lie on a Metal2 track (x = k × 0.48 µm) and on a horizontal track (y = k × 0.42 µm), read from the database after ``pin_access``. The installed platform's make_tracks.tcl puts the Metal2 tracks 0.42 µm apart and the Metal1 tracks 0.48 µm apart, the other way round from the technology LEF, so none of OpenROAD's points lands on our crossings. With tracks at the LEF's pitches, A1, A2 and B1 agree point for point. On Y, OpenROAD also keeps (0.96, 0.84) and (0.96, 1.26), where the Metal1 pad of every Via1 overhangs the pin, because it asks only that pad and pin together break none of its rules. Both differences stay in the test as expected failures and in signoff/pending. The table gives the counts of the test run of ``make test`` (build/pins/openroad/).

.. list-table::
   :header-rows: 1

   * - pin of sg13g2_a21oi_1
     - ours
     - OpenROAD on our crossings, LEF tracks
     - OpenROAD in all, LEF tracks
     - OpenROAD in all, platform tracks
   * - A1
     - 1
     - 1
     - 4
     - 4
   * - A2
     - 1
     - 1
     - 32
     - 6
   * - B1
     - 1
     - 1
     - 5
     - 8
   * - Y
     - 2
     - 4
     - 4
     - 5

The LEF is written from the final GDS. Each pin's rectangles cover exactly the merged Metal1 touching its label, all other Metal1 is OBS, and the PIN statements follow the order of the .SUBCKT line, because the LVS port-order item holds the LEF to it.

lclayout
--------

LibreCell's lclayout 0.0.18 runs with our technology file, which reads its rule values and layer numbers from the kit. Its runner gives lclayout a copy of the CDL in which the class names are nmos and pmos. lclayout only finishes aoi32_1 with its own LVS passing when it may route vertical jumpers on Metal2, off the block's 0.48 µm tracks. The technology file keeps each diffusion row 0.48 µm from its rail's centre, so that the NFET gates keep pSD.j from the tap's pSD and the PFET gates keep pSD.i inside the template's pSD.

lclayout's router keeps its spacing rules between routing nodes, with a node's Metal1 taken as a bare 0.16 µm wire, and between a node and the fixed shapes of other layers only. Before the values below, ``layout sp5oi_1`` on main at aeff42d fell back to lclayout for sp5oi_1's sp network and exited 0, and a scratch sign-off of that cell (drc, lvs, abutment, lef, original) found ten M1.b errors, two M1.e errors and, in abutment, one M2.b error.

.. list-table::
   :header-rows: 1

   * - what lclayout misses
     - what it drew
     - what we do
   * - a wire or pad on the track row next to a rail, which is Metal1 like the wire
     - in sp5oi_1, wires 0.12 µm and a Via1 pad 0.055 µm from the rails (M1.b, M1.e), and a Metal2 pad on the 3.36 µm row 0.13 µm from the next row's supply via (M2.b)
     - the rows at 0.42 and 3.36 µm are left out, because they lie nearer a rail than 0.55 µm, which is half the rail, M1.b and half a 0.30 µm contact pad; no row is added instead, since one at 0.55 µm lies inside the NMOS diffusion, where a contact grew the diffusion towards the next gate (Gat.d)
   * - a Via1 pad beside a contact pad of another net, both wider than the wire that lclayout assumes
     - Via1 pads 0.125 to 0.145 µm from contact pads 0.42 or 0.44 µm away (M1.b)
     - Via1 gets a wire width of 0.14 µm, which lclayout reads only for the spacing of a Via1 node, so that spacing grows from 0.405 to 0.475 µm, half a Via1 pad, M1.b and half a contact pad
   * - the same conflict seen from the Metal1 node, which lclayout's single-net pass after global routing reads
     - a net re-routed in that pass took a Via1 0.145 µm from another net's contact pad (M1.b)
     - lclayout runs through tunedgatecells/layout/lclayout_launch.py, which lists every conflict under both of its nodes before routing
   * - a via near the outline, against the halo that lclayout draws around the cell for layers named with the via
     - supply vias on the rail centre line, whose cut and Metal2 pad met the supply vias of the next row's cells (V1.b, M2.b)
     - Via1 is named with Metal2 at M2.b beyond the Metal2 end cap, which keeps every Via1 0.225 µm inside the outline, so supplies reach the rails on Metal1

The study networks in tests/cases/lclayout show each of these. ``make lclayout`` draws them with lclayout and signs them off together in signoff/lclayout.toml. The earlier rows come from the same networks drawn and signed off in scratch runs.

.. list-table::
   :header-rows: 1

   * - lclayout set-up
     - aoi32_1
     - oai22_1
     - oai23_1
     - oai41_1
     - a21oai_1
   * - main at aeff42d
     - clean
     - M1.b
     - M1.b
     - M1.b
     - clean
   * - c150d11: rows moved to 0.55 µm, Via1 width, no launcher
     - clean
     - M1.b
     - Gat.d
     - Gat.d
     - clean
   * - rows left out, Via1 width and launcher, no Via1 to Metal2 spacing
     - clean
     - clean
     - clean
     - clean
     - clean
   * - all four, as built
     - clean
     - clean
     - clean
     - clean
     - clean

Each entry is the cell's drc. In abutment, the third set-up fails M2.b where oai41_1 meets a21oai_1 across a shared rail, and only the last set-up passes.

A scratch sweep of 22 networks of 3 to 6 inputs, as built, drew 21 of them, and all 21 passed drc, lvs, abutment, lef and original in one scratch sign-off. Among them are four networks that c150d11 could not draw, although lclayout drew them at aeff42d: !(a*b + b*c + c*a), !((a+b)*(c+d)*(a+c)) and !(a*(b+c) + b*d) stopped on an assertion inside lclayout's router, and !(a*b + a*c + d) found no routing. sp5oi_1's sp network has only two placements in lclayout, and the router finds no routing for either in 200 iterations, nor in 800 in a scratch run of c150d11, so lclayout no longer draws it. Its network stays in tests/cases for the test of ``layout`` as a user types it.

lclayout_post.py puts lclayout's GDS into the template. It keeps lclayout's diffusion, pSD, poly, contacts, Metal1, Via1 and Metal2, adds the template's rails, taps and pSD as the placer-router draws them, and replaces lclayout's outline, NWell, pins and labels with the template's. Diffusion without a gate outside the template's taps, such as a well tap of lclayout's own under the PMOS pSD, is refused. The template's pSD overhangs the outline by less than pSD.c, so P+ diffusion nearer a side than the difference moves inwards, and the width is then padded up to the next site. Each signal's pin is the Metal1 under lclayout's label.

``layout`` runs the generator named in cells/N.toml first. When the placer-router raises an error, lclayout fails its own LVS, its routing or the post-processing, or the cell that a generator drew has a signal pin with fewer than 2 access points, the other generator draws the cell and ``layout`` prints the reason. A drawing that fails the pin check is removed with its LEF and pin report. When no generator gives a cell that passes, no GDS, LEF or pin report is left in build/layout, the command names every generator's reason and exits with status 1 if one of them drew the cell and 2 if none did. build/layout/N.generator.json records the generator that drew the kept cell, or none, and every reason. A netlist that cannot be read stops before either generator. The reason for an lclayout run that made no cell is read from its log: the router's iteration limit only when every routing in the log ended on lclayout's limit warning and lclayout then stopped with "Failed to create layout", a crash with the exception line of lclayout's traceback otherwise, and "lclayout log not understood" when the log shows neither. A run that exits 0 also needs its last routing finished in the log.

``layout N --generator lclayout --netlist tests/cases/lclayout/N.cdl --out build/lclayout`` runs lclayout alone on a study network, which needs no cells/N.toml, and keeps its cell in that folder even when the pins fail, with exit status 1, so signoff/lclayout.toml can sign off lclayout's cells from there, with the study networks as schematics. ``make lclayout`` builds every study network this way and runs drc, lvs, abutment, lef and original of that configuration. Its rule goes on past status 1 only for a cell whose pins have a ``library:generator:lclayout:pins:N`` row in signoff/pending and whose generator record, deleted before the run, shows lclayout's cell with failing pins. It asks for the row to be removed when the pins pass and stops on any other status. Python also exits 1 on an uncaught exception, so ``layout`` turns any unexpected error into status 2, and the record guards against a crash before ``layout`` starts. The LEF gives lclayout's Metal2 as OBS. For aoi32_1, lclayout draws the gates in the order B1 B2 A3 A2 A1 in 3.06 µm, which moves 5 nm to the right and fills 7 sites, as wide as the placer-router's cell. Y crosses from the NMOS to the PMOS row on one Metal2 jumper.

The input pads are 0.30 µm squares in one row at the contacted gate pitch, and Y's Metal1 between its contacts is 0.16 µm high, so the Via1's 0.29 by 0.21 µm Metal1 fits on a track crossing only where a pad's centre lies within 0.045 µm of a Metal2 track.

.. list-table::
   :header-rows: 1

   * - pin
     - access points
   * - B1
     - 1, at (0.48, 1.68) µm
   * - A1, A2, A3, B2, Y
     - 0

No pin reaches 2 access points, so every cells/N.toml names the klayout generator, and ``layout`` refuses a cell that falls back to lclayout.

Views
-----

``tunedgatecells views N --corners typ,slow`` first runs ``signoff extract`` for the cell and for the kit cell named in cells/N.toml, and replaces build/extracted/N.spice only when it changed, so a new layout is never characterised from an old netlist. It then characterises that netlist with ngspice and the kit's models, writes one Liberty part per corner, the Verilog model and the datasheet. The figures record the hashes of the netlist and of the characteriser, so the kit cell is characterised once and reused by every cell that compares with it, and ``make views`` refuses to join a part whose other corner came from another netlist. ``make views`` joins the parts into build/views/lib/tunedgatecells_typ.lib and tunedgatecells_slow.lib, in cell-name order, with the kit's units and thresholds.

One ngspice process runs many cases of one input and edge, with ``alter`` between them, so the PSP models are loaded once per process. Each process has its own folder under build/views/runs/CORNER/N/ and one thread, and as many run at once as there are cores. The input ramp starts at 20 ps, and a case lasts the ramp, 2 ns and 60 ns per pF of load, in 500 time steps. On the 49 grid points of aoi32_1's falling arc from A1 at typ, with the largest step at a tenth of the input ramp, delays moved by up to 14 % and slews by up to 63 % against a step of a hundredth of the ramp, while 500 steps a case stayed within 0.2 % in delay and 0.7 % in slew. A case fails when the output misses a threshold or ends more than 2 % of the supply away from its rail. The decks' measurement vectors have names that start with an underscore, which no input's node can, because a vector named d would overwrite the voltage of an input D.

Every sensitizing state of the side inputs is first probed at three grid points: the smallest corner (18.6 ps, 1 fF), the largest (2507.4 ps, 300 fF), and the largest slew at the smallest load (2507.4 ps, 1 fF). The full grid then runs on every state that is slowest at one of the probes, and each grid point takes the state with the largest delay, together with its slew. Timing arcs carry no ``when``, because each table holds the slowest state that was probed. With two probes only, the choice missed a state that is 4 % slower at the third point (B2's fall at typ), so we added it.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - pin capacitance
     - charge delivered by the input's source over the whole case, which includes the Miller charge that flows while the output switches after the ramp, in the first probe of every sensitizing state, averaged for each input edge
   * - leakage
     - the DC operating point of every input vector, as the power from VDD and from every input held high; cell_leakage_power is the mean
   * - internal energy
     - energy from VDD during the case, less the DC current of the state before the input's midpoint and of the state after it, and on a rising output less the load's CV², so the sum of the two edges does not depend on how the load's energy is split between them; one ``internal_power`` group for each side state, with its ``when``, over the input slew at the smallest load, from the two probes there

The Verilog model's ``specify`` block gives each input one path, whose rise and fall delays are read from the typ Liberty at 96.6 ps and 23.4 fF. The datasheet in doc/datasheets/ puts each figure beside the nearest kit cell twice, from the kit's Liberty and from the same bench on the kit cell's extracted netlist. The kit cell is run at the datasheet point alone. The datasheet is not written when the kit bench strays from the kit's Liberty by more than 25 % in a delay, slew or mean input capacitance, or by more than a factor of 1.35 in mean leakage or internal energy, which catches a swapped edge or a lost factor of 2 in our bench.

Four figures that signoff does not simulate again, or that we want to hold more tightly, are compared with a second reading.

.. list-table::
   :header-rows: 1

   * - figure
     - second reading
     - agreement required
   * - aoi32_1's A1 delay and slew at 329.4 ps and 39 fF, both edges
     - a hand-written deck with every side state as its own instance
     - 2 %
   * - aoi32_1's A1 capacitance
     - the model's oxide capacitance times the gate area of A1's two devices
     - a factor of 1.5
   * - the noise margins of aoi32_1's A1
     - the same DC sweep read with numpy
     - one sweep step
   * - the datasheet's kit column
     - the kit's Liberty at the same point
     - 25 %, or a factor of 1.35 for leakage and energy

Characterisation is the longest step of CI, and ``make views`` prints its cost at every run. The table gives the clean-clone CI run on 2 cores of the change that added oai32_1 and aoi222_1, in which the views step took 8.8 minutes.

.. list-table::
   :header-rows: 1

   * - cell
     - transients at typ and slow
     - the plan's count at each corner
     - core-seconds at typ and slow
   * - aoi32_1
     - 873 and 873
     - 582
     - 140.5 and 151.6
   * - oai32_1
     - 726 and 726
     - 582
     - 127.2 and 124.9
   * - aoi222_1
     - 1206 and 1108
     - 804
     - 225.1 and 196.5

Together the three cells ran 1.40 times the plan's count, at 0.175 core-seconds a transient. The extra share comes from the third probe and from the second grid of every arc whose probes pick different states. Extrapolated to the 11 cells at both corners, with leakage and kit runs, that is 28.9 minutes on 2 cores against the plan's 18. The whole of that CI run took 16 minutes, so the 8 cells still to come would bring it to about 37 minutes before their share of pytest and sign-off. The grid and the corners stay as the specification gives them.

In the clean-clone CI run of 2f05f5c, which added br5oi_1, br5oi_1 ran 793 and 842 transients at typ and slow against the plan's 594, in 137.0 and 152.7 core-seconds. Other work shared the machine during that run, and its views step took 13.8 minutes for the four cells, at 0.183 core-seconds a transient.

Noise margins
-------------

benches/noise.sp is written by ``python -m tunedgatecells.views.noise`` from the cell list of the sign-off configuration. It holds one instance for every cell, input and sensitizing state (23 for aoi32_1), with every swept input on one node, so a single DC sweep in steps of a 2400th of the supply serves them all. The deck prints each input's low and high margin, least over its states, and ``least_margin_pct``. A measurement that fails, or a curve whose gain is already below -1 at either end of the sweep, stops the run with an error instead of printing a margin.

The allcells block
------------------

signoff's routed check needs one placed and routed block that uses every row cell, and synthesis alone would not promise that. ``python -m tunedgatecells.block.allcells`` writes the block's RTL from cells/*.toml and the ports of cells/*.cdl, so a new cell joins it without an edit. A shift chain of kit sg13g2_dfrbp_1 flip-flops runs from the input serial_in. Each cell with n inputs adds n + 3 stages to the chain, and its four copies take windows of n stages that start one stage apart, so no two copies have the same set of input nets. Three sg13g2_xor2_1 fold the four outputs into one flip-flop that drives a bit of the output port. Every cell is an instance in the RTL and every output reaches a register, so synthesis keeps all of them.

``make allcells`` empties build/block/allcells, writes the RTL there and runs OpenROAD-flow-scripts from ``$FLOW_HOME`` on the installed ihp-sg13g2 platform, configured in blocks/allcells/config.mk with the clock and constraints of blocks/allcells/constraint.sdc. Our LEF and GDS come from build/layout, and our Liberty from build/views/lib through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, because the platform never reads ADDITIONAL_LIBS. The die is fixed at 160 µm square with a 120 µm core, placement density is 0.65, detailed routing has seed 1 and at most 64 iterations, and the flow runs in 2 threads. Fill cells are the platform's. Nothing stops the resizer from swapping a copy for another drive of the same function; none exists yet, and such a swap would fail the count below. The flow's own ``make lvs`` fails as installed and is not used; signoff runs the block's DRC and LVS.

Routing uses our tracks file, blocks/tracks.tcl. Our pins are drawn for Metal2 tracks at x = k × 0.48 µm and horizontal tracks at y = k × 0.42 µm, the technology LEF's pitches. The installed platform's make_tracks.tcl swaps the Metal1 and Metal2 pitches, so that none of OpenROAD's access points on our pins lies on our crossings (see Pin access). Our file gives every routing layer its LEF pitch and offset in its preferred direction, and the pitch of the crossing layers in the other. The peakfind runs will use the same file.

.. list-table::
   :header-rows: 1

   * - layer
     - LEF direction, pitch and offset (µm)
     - blocks/tracks.tcl, x and y pitch (µm)
     - platform's make_tracks.tcl, x and y pitch (µm)
   * - Metal1, Metal3, Metal5
     - horizontal, 0.42, 0
     - 0.48 and 0.42
     - Metal1 and Metal3 0.48 and 0.48, Metal5 3.48 and 0.48
   * - Metal2, Metal4
     - vertical, 0.48, 0
     - 0.48 and 0.42
     - 0.42 and 0.42
   * - TopMetal1
     - vertical, 2.28, 1.64
     - 2.28 at 1.64 and 4.0 at 2.0
     - 2.28 at 1.46 in both
   * - TopMetal2
     - horizontal, 4.0, 2.0
     - 2.28 at 1.64 and 4.0 at 2.0
     - 4.0 at 2.0 in both

After the flow, the router check (``python -m tunedgatecells.block.router_check``) reads the global routing log, whose pin access comes first, the detailed routing log, the final DRC report of detailed routing and the final netlist. It fails on any DRT-0073 line, on any pin without an access point (the logs' #stdCellPinNoAp and #macroNoAp, and any line that names a pin with no access point), on any violation in the final report, on any net or pin antenna violation after the last detailed routing, and on any of our cells with fewer than four instances in the final netlist. A missing file, a message or statistic line it cannot parse, a pin access or last detailed routing that does not complete or gives no count, a report whose count differs from the log's last one, and a netlist statement it cannot read all stop it without a verdict. ``make allcells`` then writes build/block/allcells/allcells.md from the check's verdict, the final DEF and the flow's metrics, and refuses a DEF whose count of a cell differs from the netlist's. ``make accept`` copies it to doc/blocks, where the report names the run that made it.

The peakfind block
------------------

peakfind is the client's peak finder, and rtl/peakfind.v is our implementation of their description. Sixteen unsigned 12-bit samples are registered on the rising clock edge. A tree of 15 comparators finds the largest, sixteen equality flags mark the samples that hold it, and a priority encoder gives the lowest such index. Peak and index are registered, so they follow the samples by one clock, and rst_n clears every register at once.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - meaning
   * - clk
     - input
     - 1
     - clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - sample_0 to sample_15
     - input
     - 12 each
     - samples
   * - peak
     - output
     - 12
     - largest sample
   * - index
     - output
     - 4
     - lowest index holding the peak

The testbench, rtl/peakfind_tb.v, applies one vector a clock from a file. It writes peak and index 4 ns after each vector, which is before the next rising edge and so shows the asynchronous reset, and again 8 ns after the edge. ``python -m tunedgatecells.block.testbench`` writes the vectors and compares both reads with a Python model of the same two register stages. The vectors are a reset, the hand-made cases (all samples equal, the peak at index 0 and at 15, equal peaks at both ends, all zeros, all 4095, a peak that moves every cycle, ramps, two samples one bit apart at every weight, and a reset in the middle of a run) and 2,000 random vectors from seed 16. One random vector in four draws its samples from a range of four values, so ties are common. An unknown bit in an output is a failure. pytest runs the RTL against the model in CI and prints the vector count. It also applies two deliberate test bugs to a copy of the RTL, tests/faults/peakfind_highest_index.patch (ties go to the highest index) and tests/faults/peakfind_synchronous_reset.patch (the registers reset on the clock edge only), and checks that the testbench catches both.

``tunedgatecells block peakfind`` (``make peakfind``, part of ``make``) runs OpenROAD-flow-scripts five times from blocks/peakfind/config.mk, each in a fresh folder under build/blocks/peakfind. The runs share a pool that gives each run two cores or more and holds at most five, and they start in a fixed order, the next when one ends. On 8 cores four runs start at once on two cores each and the fifth takes the place of the first to end. The kit run uses the installed platform with routing seed 1, placement density 0.60 and OpenROAD's default initial placement. The cells run adds our LEF, GDS and Liberty from build/ as allcells does, for the sign-off cell list, which the command passes to the flow. blocks/peakfind/config.mk refuses a cells run without that list, since a cell whose network stands before its layout has no LEF. Three spread runs have the kit's cells and change one setting of the kit run each. The seed run has routing seed 2, the density run placement density 0.61, and the iterations run stops the initial placement after 3 iterations (global_placement's ``-initial_place_max_iter``, given through GLOBAL_PLACEMENT_ARGS). The installed OpenROAD has no placement seed (OR_SEED reaches detailed routing alone, and place_pins calls its random seed obsolete), so the seed run keeps synthesis, placement and global routing as they are. In the run of commit a865a6f it gave every figure of the kit run to the last digit, so the spread came from the other two. OpenROAD allows the initial placement 20 iterations but stops it once converged from the fifth on, and our kit runs of this RTL stop at the fifth, so only a limit below five moves the placement. All five have the same RTL, constraints, tracks file (blocks/tracks.tcl), die of 300 µm square, core from 20 to 280 µm and at most 64 detailed-routing iterations. Each run folder gets a stamp with the run's name (commit and date), its settings and a hash of our views, and the reader refuses a folder whose stamp differs from the run or from the views now built. The flow's ABC speed script maps with ``&nf`` against every Liberty file that it is given, so our cells compete with the kit's on delay and area at each cut. It maps for the platform's load (ABC_LOAD_IN_FF, driven by ABC_DRIVER_CELL) whatever the clock period, and repair_timing closes the period afterwards in floorplan, CTS and global routing.

The clock period in blocks/peakfind/constraint.sdc is 5.2 ns, where the kit run fails at typ by a few percent of the period. The platform's repair_timing works at typ alone, so at a period that typ meets no path is repaired, the resizer has no reason to take a faster cell and the cuts find no failing path. Kit runs of this RTL met typ at 8.0, 7.0, 6.0 and 5.5 ns and failed at 5.0 ns by 0.47 ns (the plan, The block). We then ran the kit run of blocks/peakfind/config.mk at three periods, each with the period set in a scratch copy of the SDC, on the tree of commit 6868edb (2026-12-21), with routing seed 1, placement density 0.60 and 2 cores each. The slacks are those of the flow's final report.

.. list-table::
   :header-rows: 1

   * - period (ns)
     - worst setup slack at typ (ns)
     - share of the period
     - total negative slack at typ (ns)
   * - 5.3
     - -0.112
     - 2.1 %
     - -0.278
   * - 5.2
     - -0.248
     - 4.8 %
     - -0.651
   * - 5.1
     - -0.378
     - 7.4 %
     - -1.027

We took 5.2 ns, whose failure is about twice that at 5.3 ns, so that every spread run is likely to fail at typ as well. The period is fixed there and is never tuned to favour our cells. Inputs and outputs have 20 % of the period as external delay.

After the flows, OpenSTA reads each final netlist with the SPEF that the flow's OpenRCX extraction wrote (blocks/peakfind/sta.tcl). At typ it reads the kit's sg13g2_stdcell_typ_1p20V_25C Liberty and, in the cells run, our tunedgatecells_typ. At slow it reads sg13g2_stdcell_slow_1p08V_125C and our tunedgatecells_slow. The parasitics are OpenRCX's single corner at both. The report holds the worst setup path of each path group with every stage, the worst slack, the total negative slack and, at typ, report_power with OpenSTA's default activity. The block's design area is the flow's final standard-cell area, fill cells apart.

The readers in tunedgatecells/block/timing.py stop on a missing report, a line they cannot parse, a report cut off before its end line, a report that names other Liberty files than the run's at that corner, a worst slack that is not the least path slack, a TNS that is not zero without negative slack or is above the worst slack with it, a path whose stage delays do not add to its arrival time or whose slack is not required less arrival time, a power table whose groups do not add to its total, and a run whose clock period is not the one in blocks/peakfind/constraint.sdc. The cells run's synthesis must show our typ Liberty read by Yosys (its Liberty frontend, in the canonicalisation log) and given to ABC with none of our cells matched by a dont_use pattern (the abc command, followed by its completion). Every run must pass allcells' router check, without its four-instance count. The cells run's final netlist is simulated in Icarus Verilog with the kit's Verilog models and ours against the same vectors as the RTL, and every output must match. A failure of any of these fails the command, and a report it cannot read stops it with status 2.

The gain is the cells run's figure less the kit run's for slack and total negative slack, and the kit run's less the cells run's for area and power, so a positive gain is always better for our cells. The spread of a figure is the largest deviation of a spread run's figure from the kit run's, and a gain counts only beyond it, so a gain equal to the spread is within. The command writes build/blocks/peakfind/slack.json and the short report build/blocks/peakfind/peakfind.md, which ``make`` copies to doc/blocks. The report gives the kit and cells runs, the gain, each spread run's figure, the spread and the run that set it, and whether the gain is better or worse beyond the spread or within it. It states the platform's synthesis load as installed. For every run it gives the setup-violating endpoints that each repair_timing call started from, read from the call's verbose output in the floorplan, CTS and global routing logs. For the cells run it counts the instances of our cells in the synthesis netlist that the final netlist holds as another cell or lacks, and the kit instances that became ours. This counts every resize between synthesis and the final netlist, repair_design's in placement as well as repair_timing's. A resize count of zero reads "not exercised" when repair_timing found no violating endpoint in the cells run. A missing log, a log without its repair_timing call, a call without its setup count and a count line that the reader cannot parse stop the command. The report also gives each of our cells' count in the final netlist and on the cells run's worst path at each corner, each run's router figures, minutes and cores, and the simulation's result. It names the commit and date of the run, and a failed run writes a report that lists its failures instead. The flows stay out of CI, and the readers and the gain arithmetic are tested there on committed fixtures of flow runs.

Failing-path cuts
~~~~~~~~~~~~~~~~~

After the flows, ``block peakfind`` looks on the kit run's setup paths for two or three kit cells in a row that one complex gate could replace, as in the reference chapter's Section 9.1 (Transistor Networks and CMOS Logic Gates). OpenSTA reads the kit run's final netlist and SPEF at typ (blocks/peakfind/cuts.tcl) and reports the paths of the clock's path group: every endpoint with negative slack, at most 200 paths, or the worst path of each of the 200 worst endpoints when none fails. The first line of the report says which. Each stage gives its cell, input pin and slew, output pin and edge, load, fanout and delay. tunedgatecells/block/cuts.py reads it with the path reader of timing.py and reads the routed netlist for every pin's net.

On each path, the cells from the startpoint's output on are stages. Buffers, inverters (any single-input cell whose function is A or !A), flip-flops and any cell without a single-output Liberty function end a run of logic stages, and every two or three consecutive logic stages of a run form a window. The window's inputs are the nets on its stages' input pins, other than the window's own inner nets, so one net on two pins is one variable. Its function is a truth table over those nets, evaluated from the kit Liberty's ``function`` strings, and inputs that it does not depend on are dropped. An inner net with a sink outside the window, or on an output port, would need the logic kept as well, so such a window is listed apart and not ranked; two pins of the window on one inner net do not set it apart.

Functions equal up to the order of their inputs are one row: the row's key is the least truth table over all input orders. A row is refused when its function has more than 6 inputs or is not negative unate in every input. Otherwise ``find_match``, the kit matching that ``net`` uses, and a comparison with our cells at drive 1 from cells/*.toml decide whether the kit or our library already has it; such rows are listed with their cell and never go to ``net``. For the others the sp style builds the network in-process from the function's factored form, the exhaustive check runs on it, and a stack higher than 4 in either plane refuses the row.

The gain of a window on one path is its stage delays, from its first input pin to its output, less an estimate of the merged gate's delay, and less the change that the merged gate's output slew makes in the next stage. The estimate is the kit Liberty's slowest cell_rise or cell_fall arc at the window's input slew and load, for the output edge of the path: for a rising output the nor with as many inputs as the merged gate's pull-up stack, for a falling one the nand with its pull-down stack (an inverter for a stack of one). The next stage's change is its Liberty delay from the path's pin at that nand or nor's output slew, less its delay at the last kit cell's output slew, both slews read from the transition tables at the same input slew and load. Where the path ends at a flip-flop, the change is that of its setup time, from the D pin's setup_rising table at the capture clock's slew in the report, and at an output port it is zero. The other output edge is estimated the same way against the nand or nor of the other plane, with the kit cells' Liberty delays on the same pins, slews and loads in place of the report's delays. Every Liberty arc is read only where its timing sense allows the input and output edges, so that a non-unate cell such as xor2 is read with the arc of the path's sense. A row of the kit is estimated with its kit cell, and a row of ours with our typ Liberty. A row's gain is the sum over the reported endpoints of the best gain of its windows on each endpoint's path, and its endpoints are those paths. Rows are ranked by gain, then by endpoints. Rows without gain, and rows whose other edge loses more than the path edge gains, are listed below the table with the reason. The estimate leaves aside the load that the merged gate puts on its drivers.

The estimate is compared once with ngspice (tunedgatecells/block/cuts_bench.py). The rank-1 row's best window is simulated at typ in two circuits, the kit cells as the netlist wires them and the merged gate that ``layout`` drew as cut01_1. Both come from ``signoff extract``, the merged gate through a configuration written beside it. Each circuit drives the path's next cell, extracted as well, and the loads are the report's less the pin capacitances of the simulated cells. The path's input is a ramp at the report's slew. The window's other inputs take every state that lets the path's input switch the output, and the next cell's other inputs every state that lets it switch as the path does (inverting or not), and the slowest is kept for each circuit. A window input that the function does not depend on is tied low. Delays and slews are read at the last 50 % crossing. At a flip-flop the simulated slews go into its setup table. Each output edge's gain and next-stage term must agree with the estimate within the specification's limit, and so must the two output slews that make the term, the last kit cell's and the merged gate's, so that a factor of 2 in a term of a few picoseconds still shows. At an output port the term is zero on both sides and has no row. The cuts page shows both sides, and a comparison that cannot run fails the command. Each figure that disagrees stands in signoff/pending as library:block:cuts_estimate:FIGURE (path_next_stage, for example), and the command fails when a disagreeing figure has no row or a row's figure agrees.

For the top ten, ``net --style sp`` and ``layout`` run on the names cut01_1 to cut10_1 in build/blocks/peakfind/cuts, which is emptied first, so their cells/ and build/ are under it and the project's cells/ is never written. The report gives their transistors, stacks and sites, or the refusal of either command, and the run stops when ``net``'s transistors or stacks differ from the in-process ones. ``block peakfind`` writes build/blocks/peakfind/peakfind-cuts.md, which ``make`` copies to doc/blocks, and prints the top five.

The reader stops on a missing report, a line it cannot parse, a report cut off, a path count that is not the number of paths or is above 200, a slack of the wrong sign for the report's kind, two paths to one endpoint, a stage without its output row, an instance or cell that differs from the netlist, a fanout that differs from the netlist's sinks, a pin of a cell that the Liberty lacks, and a Liberty in other units than ns and pF. A failure of the cuts leaves the block's own report written and makes the command exit with status 2. The flows stay out of CI. The tests read a committed excerpt of the kit run's report and netlist, the figures of the comparison's run (tests/fixtures/peakfind/bench.json), and small circuits in tests/cases/cuts/windows.v and edges.v.

Sign-off
--------

``make library`` first checks that cells/, the sign-off cell list and the cell rows of signoff/pending agree. A cells/N.toml must be in the sign-off cell list or pending as library:cell:N, and a signed-off cell must not be pending. ``make networks`` builds the network of every source, but layout, extraction, views, the noise bench and both blocks take the sign-off cell list, so a cell whose network stands before its layout (bd5oi_1 now) is built no further. ``signoff run signoff/tunedgatecells.toml`` judges the cells from build/, with the committed cells/N.cdl as the schematic and the committed views held to their rebuilt twins. For every cell, drc, abutment, lvs with port order, pex, lef, original, logic, liberty and arcs at both corners, the noise-margin row, rebuilt and the lock pass. Five faults are planted and caught. A build script swaps the A1 and B1 labels in the GDS, which LVS catches. Another swaps A1 and B1 in the model's assign statement, which the logic check catches. The bridge-arc fault is a patch, tests/faults/drop_bridge_arc.patch, that makes the bridge style drop the arc across the bridge (E) from the pull-down. In the fault copy ``make build/layout/br5oi_1.gds`` rebuilds br5oi_1 alone, and LVS fails on the missing NMOS device. A second entry runs ``tunedgatecells net --name br5oi_1`` in the patched copy, which prints FAIL, and tests/test_network_faults.py shows the exhaustive check naming the two vectors on which the damaged pull-down no longer conducts. The T3 fault is a patch, tests/faults/t3_false_path.patch, that makes the bdd style take every candidate as a wire without the Corollary's check. Its entry runs ``tunedgatecells net --name bd5oi_1`` in the patched copy, which prints FAIL. The patch leaves the order search as it is and builds the order kept (A, D, B, C, E) once more with every candidate as a wire. The damaged network has 20 devices and no inverter, and it conducts on exactly the two vectors that the product's report gives for its rejected candidates, T6 in the pull-down and T13 in the pull-up. The LVS half of the T3 fault waits for bd5oi_1's layout. [routed] names the final ODB and GDS of allcells, so signoff judges that every cell is used as now drawn and runs the block's DRC and LVS.
