Design review
=============

Before design work, reviewers who had only the requirements and the plan looked for faults in it, and a second set of cases came later from a reading of the plan and the specification. Each finding below held for the plan. Findings 14 to 22 come from one fresh reviewer of the work as built, which changed the plan in six ways: the klayout generator is the default, ``net`` also creates the schematic of a new cell, ``make pins`` gates pin access, the Verilog model is written apart from ``views``, the placer-router has two Metal1 lanes on the PMOS side and one on the NMOS side, and the faults damage built files directly. Findings 23 to 30 come from another fresh reviewer of the characterisation and views as first built, which changed the plan in three ways: side states are probed at three grid points, internal power is written for every side state, and the kit cell of a datasheet is characterised once and reused. Findings 31 to 39 come from a fresh reviewer of the layout as extended for oai32_1 and aoi222_1, which changed the plan in three ways: the placer-router draws diffusion breaks, its NMOS side has a second mode with two lanes that gives up the lowest pin row, and lclayout is the fallback generator, signed off in a configuration of its own. Finding 40 comes from a trial of ``layout`` on sp5oi_1's sp network as a new user would type it, and its repair keeps the plan. Findings 41 to 46 come from one fresh reviewer of that repair as first built (c150d11), and finding 47 from a scratch sweep of 22 networks after their fixes. They changed the repair in four ways: lclayout runs through a launcher that lists its spacing conflicts from both nodes, the track rows next to the rails are left out instead of moved, Via1 is held inside the outline, and signoff/lclayout.toml signs off five study networks instead of one. Findings 48 to 56 come from one fresh reviewer of the allcells block as first built (4924222), which keeps the plan: the router check also reads the antenna counts after the last detailed routing. Findings 57 to 62 come from one fresh reviewer of the bridge style, br5oi_1 and the placer's gates in one row as first built (2f05f5c). They changed the bridge style in three ways: a plane whose insertion comes out larger than the sp form's plane is replaced by it, a search past 720 product orders takes a seeded sample and says so, and the search is bounded by a count of steps. Findings 63 to 72 come from one fresh reviewer of the peakfind comparison before its first full run. They changed the plan in two ways: the installed OpenROAD has no placement seed, so the run that gives the spread also nudges placement density, and the testbench also reads the outputs before each clock edge. Finding 73 comes from a reading of the Makefile's rule for a network, and finding 74 from runs of ``layout`` on eight networks with a repeated literal, as a new user would run it; their repairs keep the plan. Findings 75 to 79 are the shared design review's Failing-path cuts (C1 to C5), from one reviewer of the plan's failing-path cuts before they were built; the plan already holds their fixes. Finding 80 is the network half of the shared design review's D2 (steps 6b to 10), and finding 81 the false-path case that the plan gives for the bdd style; the bdd style as built carries both fixes. Findings 82 to 85 come from one fresh reviewer of the bdd style and of the split of the build's cell lists as first built (cb9ce9f). They changed the T3 fault's patch, which now damages only the order kept, and the document's reading of Table 9.4. Findings 86 and 87 are the shared design review's D3 and D4 (steps 6b to 10, the cuts' edges and the block's period), which the plan already holds. Findings 88 to 98 come from one fresh reviewer of the cuts' two edges, next stage and simulation as first built, before a865a6f. They changed the comparison in four ways: each disagreeing figure has a pending row of its own, the two output slews behind the next-stage term are compared as well, a next cell's arcs and simulated state follow the path's sense, and window inputs that the function drops are tied low in the bench. The last column names the test or run that covers it now, or the row of signoff/pending that stands for it until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - lclayout calls all 10 devices of aoi32_1 PMOS, because it takes the type from the first letter of the class name, and its own LVS then fails on class names
     - high
     - the runner gives lclayout a copy of the CDL with nmos and pmos as class names; LVS in sign-off keeps cells/N.cdl
     - test_loader_finds_five_nmos_and_five_pmos
   * - 2
     - LVS item aoi32_1/port_order fails when the LEF lists its pins in sorted or kit order instead of the .SUBCKT order
     - high
     - the LEF writer takes its PIN order from the .SUBCKT line
     - the LEF order tests; lvs aoi32_1/port_order in CI
   * - 3
     - commands that wrote committed files let LVS compare a layout with a schematic from the same run, and [[rebuilt]] compare a file with itself
     - high
     - every command writes under build/, except that ``net`` creates cells/N.toml and cells/N.cdl for a new cell; ``make accept`` copies the rest, never in CI
     - lvs and rebuilt in CI; the pin-swap fault
   * - 4
     - in a fault copy ``net`` exits 1 on a damaged network, make stops, the old GDS stays and LVS passes, so the fault is not caught
     - high
     - the per-cell rule goes on to the layout when ``net`` exits 1; ``make networks`` fails only on a failing network that is not a listed miss
     - test_misses; the fault entries br5oi_1_bridge_arc_removed, br5oi_1_bridge_arc_removed_net and bd5oi_1_t3_false_path_net in CI; the T3 fault's LVS half is pending row library:fault:t3_false_path
   * - 5
     - the ihp-sg13g2 platform never reads ADDITIONAL_LIBS, so the cells run of peakfind maps to kit cells only and allcells stops in synthesis
     - high
     - our Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the block fails when none of our cells is used
     - the allcells run of ``make test`` in CI, whose synthesis reads our Liberty and whose router check fails a cell with fewer than four instances in the final netlist; for peakfind, pending row block:peakfind
   * - 6
     - bd5oi_1's transfer curve dips and recovers, so "the two points of slope -1" gives a margin of -6.8 % with one reading and 38.8 % with another
     - medium
     - VIL is the lowest and VIH the highest input voltage at which the gain reaches -1
     - pending row for the noise_margin bench
   * - 7
     - OpenROAD adds off-grid access points once on-grid ones run short, so its count cannot match ours near the limit of 2
     - medium
     - compare only OpenROAD's points that lie on a track in both directions, on kit a21oi_1
     - pending row library:pins:openroad_comparison
   * - 8
     - characterisation needs 16,344 transients at two corners, 18 to 27 minutes on 2 cores, beside an OpenROAD run
     - high
     - side states are probed at two grid corners, kit cells at one point, and peakfind leaves CI
     - the CI log's step minutes; characterisation is a pending row
   * - 9
     - each fault rebuilt all 11 cells, 6 to 12 minutes in all
     - medium
     - a fault rebuilds or damages only its own cell
     - the signoff step's minutes in the CI log
   * - 10
     - with contacts at the gate pitch and one free horizontal track, aoi32_1 in 7 sites leaves two inputs with one access point
     - high
     - diffusion contacts and their Metal1 stay below y = 0.935 µm and above y = 2.425 µm, and each input is a vertical Metal1 strip on one Metal2 track across three rows
     - ``make pins`` on every cell in CI
   * - 11
     - after a generator change the user types ``layout``, ``views`` and ``block``; ``views`` characterises the old extraction and ``block`` reads the old joined Liberty, and its guards pass
     - high
     - ``net`` creates cells/N.cdl for a new cell, so extraction has a schematic; ``views`` must run ``signoff extract`` before characterising and ``block`` must join the Liberty parts again before use
     - test_net_writes_build_and_cell_files; pending rows for views and block
   * - 12
     - neighbouring pins with legal access points cannot all be used under congestion, so peakfind ends with spacing violations or shorts at our pins and no DRT-0073, and ``block`` passes
     - high
     - both peakfind runs must also end with zero violations in the final detailed-routing report, and a missing or unparsed report fails
     - pending row block:peakfind
   * - 13
     - a corrected ``net`` command leaves the first cells/N.toml in place, and the next ``make`` rebuilds the wrong function, which every check then confirms
     - high
     - ``net`` exits with status 2 and writes nothing when cells/N.toml differs from the command, unless ``--replace`` is given
     - test_different_expression_writes_nothing, test_replace_rewrites_toml_but_not_cell_cdl
   * - 14
     - oai32_1: every contact of its NMOS row alternates between Y and the inner node, so with one Metal1 lane on the NMOS side none of 15,600 placements routes (oai33_1 and nor3 likewise)
     - high
     - none yet, because oai32_1 belongs to the next delivery; the placer now says that no placement routes on the lanes, and the cell's pending row names the missing NMOS lane
     - test_unroutable_rows_name_the_lanes; pending row library:cell:oai32_1
   * - 15
     - br5oi_1, aoi222_1 and oai221_1 have no common Euler path in their two rows, and the placer draws no diffusion break
     - high
     - none yet; diffusion breaks come with aoi222_1, and the pending rows of the three cells name them
     - test_no_common_euler_path_is_refused
   * - 16
     - a network with an internal inverter was drawn without the inverter's output contact, named that net as a pin and left ``layout`` exiting 0, so LVS of an unpatched bd5oi_1 would fail and the T3 fault would prove nothing
     - high
     - the placer refuses a gate net that is not an input port until inverters are drawn
     - test_internal_inverter_is_refused
   * - 17
     - a fault that removes a device (the bridge arc, the T3 substitution) stops the placer, which needs one device per input in each row, so the fault never reaches LVS
     - high
     - none yet, because neither style exists; the two fault rows in pending say that the placer must draw a gate with a device in one row only
     - pending rows of the two faults
   * - 18
     - aoi23_1 put a diffusion contact at x = 2.312 µm, off the 5 nm grid, and the kit's deck reported off-grid contacts and Metal1
     - medium
     - contact positions snap to the 5 nm grid, and the self-check refuses any off-grid edge
     - test_contacts_stay_on_the_grid, test_off_grid_edge_fails_the_check
   * - 19
     - aoi32_2 (two fingers per device) and sp5oi_1 (inputs used twice) are refused, because the placer draws one device per input in each row
     - medium
     - none yet; the pending rows of both cells name it
     - pending rows library:cell:aoi32_2 and library:cell:sp5oi_1
   * - 20
     - a new cells/N.toml is built and its pins checked, but the hand-kept sign-off cell list misses it, so SIGNOFF PASS can stand without the cell
     - medium
     - ``make library`` fails when cells/, the sign-off cell list and the pending cell rows disagree
     - tests/test_library.py; the library step in CI
   * - 21
     - the step timer in ``make test`` ran under ``-e``, so a failing step left no minutes in the CI log
     - low
     - the timer keeps the step's status and writes its time before it exits
     - the CI log's step minutes
   * - 22
     - when placements exist but none routes, ``layout`` blamed the spacing self-check
     - low
     - routing and the self-check fail with their own messages
     - test_unroutable_rows_name_the_lanes
   * - 23
     - internal energy came from the state with the slowest delay, while signoff compares the energy of one state of its own choosing; B1 at typ, 18.6 ps and 1 fF, gave 7.77 fJ in Liberty against 5.04 fJ for state !A1&!A2&!A3&B2, a factor of 1.54
     - high
     - one ``internal_power`` group for each side state, with its ``when``, over the input slew at the smallest load, from the probes there
     - the energy items of signoff's arcs check in CI; test_part_power_reads_back_by_state
   * - 24
     - the leakage taken out of internal energy was the mean of the supply current at the start and at the end of the case, and the end is still the tail of the edge: up to 0.96 fJ on aoi32_1 at slow and 40 % on an oai32_1 arc at 300 fF
     - high
     - the DC supply currents of the states before and after the input's midpoint, from the leakage run
     - test_energy_takes_leakage_before_and_after_the_input_midpoint
   * - 25
     - the budget printed 25.6 minutes on 2 cores for 11 cells against the plan's 18, and did not count the kit cell, which every cell's ``views`` characterised again
     - high
     - kit figures are reused while the netlist and the characteriser are unchanged, and the budget also counts leakage and kit runs; the grid and the corners stay, and the overrun is printed in the CI log
     - the budget lines of ``make views`` in the CI log; test_figures_are_not_reusable
   * - 26
     - with probes at the smallest and largest grid corner only, B2's fall at typ, 2507.4 ps and 1 fF, used a state 9.96 ps (4.3 %) faster than another
     - medium
     - a third probe at the largest slew and the smallest load; every state that is slowest at a probe gets the grid
     - test_every_state_slowest_at_some_probe_gets_the_grid; signoff's arcs check in CI
   * - 27
     - under ``make -j``, two cells that compare with one kit cell characterised it in the same run folders and JSON at once, and both runs failed
     - medium
     - a kit cell runs in a folder of the cell that asked for it, and figures are written to a temporary file and renamed
     - test_two_characterisations_of_one_cell_at_once
   * - 28
     - the datasheet's kit column was printed but not bounded, so a kit bench with rise and fall swapped (339 against 179 ps) would have passed
     - medium
     - the datasheet is refused when the kit bench strays from the kit's Liberty by more than 25 % in timing and capacitance or a factor of 1.35 in leakage and energy
     - test_disagreement_bounds, test_a_swapped_rise_and_fall_disagrees
   * - 29
     - ``views N --corners typ`` rewrote the typ part only, and ``make views`` then joined an old slow part
     - low
     - the figures record the netlist's hash, and the join refuses parts of one cell from different netlists
     - test_join_refuses_figures_of_two_netlists
   * - 30
     - design.rst and spec.rst called every table the slowest state, and design.rst said leakage was taken out of energy as it was not
     - low
     - the text now describes the probes and the energy as built
     - reading of doc/design.rst and doc/spec.rst
   * - 31
     - the search had no count limit: !(a*((b*c)+(d*(e+f)))) took 146 s and 7,230,325 placements, and 8-input shapes such as !(a1*a2+b1*b2+c1*c2+d1*d2) did not finish after 22 CPU-minutes and 10.7 GB
     - medium
     - the fewest breaks of an order come from one pass along the row, a group of orders is listed only when its breaks fit the width being tried, gate centres are placed once for every output track, and 100,000 listed orders and turnings or 1,000,000 gate placements stop the search with an error, so the other generator can take the cell; the two shapes named are now refused at those limits
     - test_placement_limit_is_counted_not_timed, test_candidate_limit_is_counted, test_fewest_breaks_matches_every_turning, test_tier_bound_never_exceeds_a_placement
   * - 32
     - aoi32_1 without its B2 PMOS device fell back to lclayout, whose own well tap ended up under the template's PMOS pSD, and ``layout`` exited 0 with a cell that fails Act.d, pSD.c and Act.b
     - medium
     - the post-processing refuses diffusion without a gate outside the template's taps; that cell now stops in layout with the reasons of both generators
     - test_unusable_source_is_refused[loose_tap]
   * - 33
     - design.rst said that a fault removing a device stops in layout, which the fallback no longer guarantees, and that lclayout's pSD and taps came from the template only
     - low
     - the text and the pending rows of the bridge-arc and T3 faults describe the fallback as built
     - reading of doc/design.rst and signoff/pending
   * - 34
     - oai32_1's plan with the contact of one Y region removed passed the placer's own check and the kit's DRC, and only signoff's LVS failed it
     - low
     - the placer's check reports every uncontacted region that is not a series node
     - test_region_without_its_contact_is_reported
   * - 35
     - the test of a Y wire in an outer lane drew a plan in which Y touched net1 and only looked for an open
     - low
     - the test reroutes a plan of y_outer_1 without a clash and requires an empty check
     - test_output_strip_reaches_an_outer_lane_that_ends_on_it
   * - 36
     - the lane router ignores the width of the Y strip, so four 5- and 6-input shapes drew 19 to 21 routed plans that touch Y before a clean one
     - low
     - none; the placer's check rejects them, and drawings are counted against first_clean's limit of 5,000
     - the review's scratch runs of those shapes
   * - 37
     - design.rst gave the 5 nm miss against M1.e as the reason for the second NMOS mode, but M1.e applies only to parallel runs over 1 µm, and a lane that dips closer to the rail for a shorter run passes the kit's deck
     - low
     - the reason is stated with that condition; the dipping lane is not drawn
     - the reviewer's DRC runs of a straight and a dipping lane
   * - 38
     - the pending row of oai221_1 put its break in the PMOS row, where the placer puts it in the NMOS row
     - low
     - the row is corrected
     - reading of signoff/pending
   * - 39
     - !(a*((b*c)+(d*(e+f)))) needs inputs + 5 sites, one short of the widest the placer tries
     - low
     - none now; the placement limit stops that shape first, and design.rst names it
     - the sweep of read-once shapes named in design.rst
   * - 40
     - ``layout sp5oi_1`` fell back to lclayout, printed a failing pin verdict (A, C, D, E and Y without an on-grid point) and exited 0, and the cell failed M1.b and M1.e in drc and M2.b in abutment, because lclayout spaces its routing only between routing nodes, each taken as a bare wire, and from fixed shapes on other layers
     - high
     - ``layout`` counts a drawing that fails the pin check as a failure of its generator, leaves no GDS, LEF or pin report in build/layout when no generator passes, exits 1 when one drew the cell and 2 when none did, and records every reason in N.generator.json; the technology file leaves out the track rows within 0.55 µm of a rail's centre and gives Via1 a width of 0.14 µm for lclayout's spacing; ``make lclayout`` goes on past a pin failure only for a cell whose pins are listed in signoff/pending
     - test_pin_at_the_limit_exits_zero, test_pin_one_below_the_limit_exits_one_and_leaves_nothing, test_pin_report_that_cannot_be_made_exits_two, test_garbled_pin_report_exits_two, test_fallback_names_both_generators_reasons, test_sp5oi_1_is_refused_with_both_reasons, test_rail_keepout_matches_hand_calculation, test_via1_spacing_covers_a_contact_pad, tests/test_pending.py; drc and abutment of signoff/lclayout.toml in CI
   * - 41
     - lclayout lists a Via1 node's conflicts with Metal1 nodes but not the reverse, and its single-net pass after global routing reads only the other nets' lists, so a re-routed net put a Via1 pad 0.145 µm from another net's contact pad in oai22_1 (M1.b) with the Via1 width in place
     - high
     - lclayout runs through tunedgatecells/layout/lclayout_launch.py, which lists every conflict under both of its nodes before routing
     - test_conflicts_are_listed_from_both_nodes, test_launcher_hands_lclayout_the_listing_from_both_nodes; oai22_1 in signoff/lclayout.toml in CI
   * - 42
     - the rows moved to 0.55 µm from the rails lie inside the NMOS diffusion, and lclayout grew the diffusion round a contact there to 0.04 µm from the next gate in oai23_1 and oai41_1 (Gat.d)
     - high
     - the rows next to the rails are left out and none is added; no row lies within Cnt.c and half a contact inside a diffusion's rail-side edge
     - test_no_row_lies_where_a_contact_would_grow_the_diffusion, test_track_row_at_the_keepout_stays_and_one_past_it_goes; oai23_1 and oai41_1 in signoff/lclayout.toml in CI
   * - 43
     - a crash in ``layout`` exits 1 like a pin failure, so a syntax error in lclayout_post.py passed the lclayout rule as a listed pin failure
     - medium
     - ``layout`` turns any unexpected error into status 2, and the rule deletes the generator record first and goes on past status 1 only when the fresh record shows lclayout's cell with failing pins
     - test_crash_exits_two_not_the_pin_status, test_status_without_a_matching_record_stops_even_when_listed
   * - 44
     - removing a study cell's pin row from signoff/pending did not rebuild the cell, so ``make lclayout`` went on past a pin failure that was no longer listed
     - low
     - signoff/pending is a prerequisite of build/lclayout/N.gds
     - test_study_cells_are_rebuilt_when_the_pending_list_changes
   * - 45
     - four networks that lclayout drew at aeff42d were not drawn with the first values, three stopping on an assertion in its router, and design.rst named one
     - low
     - fixed by the launcher, which draws all four again; design.rst names them
     - the scratch sweep named in design.rst
   * - 46
     - ``pin_access.refusal`` took the report's own limit, so a report written with a limit of 1 passed a pin with 1 access point
     - low
     - a report held to any limit other than the specification's 2 is refused
     - test_report_held_to_another_limit_is_refused
   * - 47
     - lclayout put supply vias on the rail centre line, whose Via1 cut and Metal2 pad crossed the outline, and in abutment they met the supply vias of the next row's cells (V1.b, M2.b), as where oai41_1 meets a21oai_1
     - medium
     - Via1 is named with Metal2 in lclayout's spacing at M2.b beyond the Metal2 end cap, so lclayout holds every Via1 0.225 µm inside its halo around the outline and supplies reach the rails on Metal1
     - test_via1_stays_inside_the_outline; abutment of signoff/lclayout.toml in CI
   * - 48
     - a detailed-routing log with a second detailed_route appended and cut off, or one without its violation count, passed on the first run's count
     - medium
     - each detailed_route start resets the count, and the last one must complete and give its count
     - test_a_real_log_with_a_second_routing_cut_off_fails; test_a_missing_or_garbled_log_fails
   * - 49
     - antenna violations left after the flow's repair loop passed the router check, which read no ANT lines
     - medium
     - the last net and pin antenna counts after detailed routing must be present and zero
     - test_one_antenna_violation_fails
   * - 50
     - a DRC report with a comment line or an obstruction source was refused without a verdict
     - low
     - those lines are read as part of the violation
     - test_a_violation_with_a_comment_and_an_obstruction_reads
   * - 51
     - escaped names that hold /* or */ hid the instances between them from the count
     - low
     - escaped names are read before comments
     - test_escaped_names_that_look_like_comments_count
   * - 52
     - when git failed, make allcells wrote a report naming an empty commit
     - low
     - the commit and the tree's state are read in statements of their own, so a git failure stops the rule
     - no test
   * - 53
     - under an empty HOME, KLayout in the flow's merge step wrote /.klayout
     - low
     - the flow runs with KLAYOUT_HOME in build/cache
     - a run of ``make allcells`` under an empty HOME, after which / held no .klayout
   * - 54
     - cells named nand2_1 and nand2_1_fold gave one instance name twice, which synthesis refuses
     - low
     - the generator refuses names that collide, with a message that names them
     - test_cell_names_that_give_one_name_twice_fail
   * - 55
     - once aoi32_2 exists, the resizer could swap a copy of aoi32_1 for it and the count would fail (reasoning only)
     - low
     - none; a hook that marked every copy dont_touch before floorplan left their supply pins on no net in the final database, and signoff's routed LVS failed in the CI run of ef5fe29, so the hook is gone and a swap would fail the count
     - the count in the router check
   * - 56
     - design.rst said that no two copies share their input nets; neighbouring copies share all but one
     - low
     - the text says that no two copies have the same set of input nets
     - none; text
   * - 57
     - the insertions gave !(a*c + a*d + b*c + d*e) a pull-up of 7 switches against the sp form's 6, with all 24 orders tried; 10 of 157 random 5-input functions came out larger than sp
     - medium
     - each plane is compared with the sp form's plane and replaced by it when that has fewer switches; the report and ``net`` say so
     - test_a_plane_larger_than_the_sp_plane_is_replaced_by_it
   * - 58
     - past 720 orders the search took the first 720 in lexicographic order, all starting with one product, and said nothing; !(a*b*e + a*c*d + b*c*d) came out one switch larger than with every order
     - medium
     - the SOP's own order and a seeded sample of 719 others; ``net`` prints how many of how many orders were tried
     - test_seven_products_try_a_seeded_sample, test_a_sampled_search_says_so
   * - 59
     - the bridge arcs listed every switch with both ends inside the plane, so a bridge behind a series switch F gave B, E and D, and the fault's patch would drop more than the arc on any cell but br5oi_1
     - medium
     - the arcs are the switches of what series and parallel reduction leaves with no end at Y, the rail or a node that splits the plane
     - test_arc_of_a_bridge_in_series_with_a_switch, test_arc_of_a_bridge_beside_a_chain
   * - 60
     - the limits counted results, not work: !((a+b)*(c+d)*(e+f)*(g+h)) took 326 s on one core without reaching one
     - low
     - one count of search steps for each plane, 5,000,000, after which ``net`` stops with status 2; this case now stops after 43 s on one core
     - test_search_step_limit_just_past_the_need, test_net_stops_at_the_step_limit
   * - 61
     - a plane with a switch that reaches no other was called a planar bridge
     - low
     - such a plane has no form, and the report stops with an error
     - test_dangling_switch_has_no_form
   * - 62
     - a damaged network that leaves a node at a row end with no other device, such as aoi32_1 without A1's NMOS device, stopped in layout at the self-check, so such a fault could not reach LVS
     - low
     - such a row end gets a contact, which no intact network has
     - test_network_with_a_dangling_node_is_drawn
   * - 63
     - the second kit run changed OR_SEED only, which reaches detailed routing alone, so kit and spread run shared synthesis, placement and global routing, and the spread measured routing noise only
     - high
     - the spread run has routing seed 2 and placement density 0.61, the report names it so, and the design page says that the flow has no placement seed
     - the run in doc/blocks/peakfind.md
   * - 64
     - an unknown bit on peak printed as 0x9 passed, because Python reads a 0x prefix in int(word, 16)
     - high
     - each output line must be hexadecimal digits in the four fields of the testbench
     - test_unknown_short_or_garbled_outputs_fail
   * - 65
     - a copy of the RTL that resets on the clock edge only passed, because the outputs were read only after the edge
     - medium
     - the testbench reads the outputs 4 ns after each vector too, before the edge, and rst_n starts high so that the first reset is an edge
     - test_a_reset_on_the_clock_edge_only_is_caught
   * - 66
     - a -dont_use pattern such as aoi* kept our cells from ABC and the synthesis check still passed
     - medium
     - every -dont_use entry is matched as a pattern
     - test_a_dont_use_pattern_that_bars_our_cells_fails
   * - 67
     - the Liberty files that OpenSTA read at each corner were neither recorded nor checked, so swapped typ and slow files passed
     - medium
     - sta.tcl prints each file it reads, and each report must name exactly the run's files for its corner
     - test_corner_figures_refuse_another_corner_or_library
   * - 68
     - the reader took run folders of another period or another library build without a word, and named the run by today's commit
     - medium
     - each flow leaves a stamp with the run's name, settings and a hash of our views; the reader refuses a stamp that differs and a period that differs from the constraints
     - test_stamp_must_match_the_run_and_the_views, test_clock_period_of_the_constraints_and_the_run
   * - 69
     - a TNS of -0.0002 ns beside a worst slack of -3.8707 ns passed, and one failing endpoint with TNS equal to the worst slack failed
     - low
     - with negative slack the TNS must be at most the worst slack, and without it zero
     - test_tns_agrees_with_the_worst_slack
   * - 70
     - a failed run left the last report in doc/blocks
     - low
     - the command always writes the report, with its failures when it has no figures
     - test_failed_report_names_the_run_and_failures
   * - 71
     - the metrics reader took NaN and Infinity as an area
     - low
     - the area must be finite and positive
     - test_metrics_that_are_not_finite_fail
   * - 72
     - a loss beyond the spread was shown as yes under gain beyond the spread
     - low
     - the column says better, worse or within
     - test_a_gain_counts_only_beyond_the_spread
   * - 73
     - a crash of ``net`` exits with Python's status 1, which the Makefile's rule for a network took for a failing network, so the build went on to layout with whatever CDL build/net held
     - high
     - every command turns an unexpected error into status 2 with a one-line reason; the rule deletes the cell's CDL and report first and goes on past status 1 only when the fresh report says FAIL
     - test_unexpected_error_exits_2_with_one_line, test_make_rule_goes_on_after_a_passing_or_failing_network, test_net_crash_exits_2_with_one_line_and_make_rule_stops, test_status_1_without_a_fresh_failing_report_stops_make_rule
   * - 74
     - ``layout`` named every lclayout run that started routing and did not finish the 200-iteration limit, also the runs that crashed within seconds with "Graph has been disconnected by removal of reserved nodes"; and a run that reached the limit on its first placement and routed its second was refused
     - medium
     - the reason is read from lclayout's log: the limit only when every routing ended on lclayout's limit warning and lclayout then stopped with "Failed to create layout", a crash with the traceback's exception line otherwise, and "lclayout log not understood" when the log shows neither; a run that exits 0 needs its last routing finished
     - test_limit_log_names_the_limit, test_crash_log_names_the_exception, test_garbled_empty_or_cut_log_is_not_understood, test_a_run_is_routed_when_its_last_routing_finished, test_bridge_network_crash_is_named, test_sp5oi_1_is_refused_with_both_reasons
   * - 75
     - or4_1 into nand2_1 merges to !((a+b+c+d)*e), kept at a four-high PMOS stack; at 39 fF the pair is faster than a four-high pull-up like nor4_1's, so a ranking by endpoints alone puts a slower gate first (C1)
     - high
     - the gain is the window's stage delays less the kit Liberty's delay of the nand or nor with the merged gate's stack in the plane that switches, at the window's input slew and load; rows without gain are listed below the table and not ranked
     - test_or4_into_nand2_at_39_fF_has_no_gain, test_a_gain_just_past_zero_is_ranked, test_fixture_gain_by_hand
   * - 76
     - a scratch ``net`` on a new name writes cells/N.toml and cells/N.cdl, so the next ``make`` would build every scratch function as a library cell (C2)
     - high
     - stack heights come from the sp style and the exhaustive check in-process; the top ten's ``net`` and ``layout`` run in build/blocks/peakfind/cuts, never in cells/
     - test_scratch_runs_leave_cells_unchanged, and the clean-clone ``make`` of this step
   * - 77
     - and2_1 into nand2_1 is !(a*b*c), the kit's nand3_1, which ``net`` refuses with status 2, so the row would fail or vanish (C3)
     - medium
     - the kit matching and a comparison with our cells run before any network; such windows are rows of their own, estimated with the cell that has the function
     - test_and2_into_nand2_is_the_kits_nand3, test_and2_into_a22oi_is_our_aoi32, test_kit_and_library_rows_are_estimated_with_their_own_cell
   * - 78
     - or2_1(b, c) into A1 of a22oi_1 with B1 = b and B2 = c, counted by pin, is a 5-input function that no 3-input cut can map to (C4)
     - medium
     - inputs are nets, read from the routed netlist, one variable a net
     - test_one_net_on_two_pins_is_one_input
   * - 79
     - when the kit run meets timing the report holds the 200 worst paths, but a ranking that counts failing endpoints scores every row 0 (C5)
     - medium
     - rows count the endpoints of the reported paths, failing or worst, and the report says which it holds
     - test_fixture_paths_rank_the_wide_or_into_o21ai_first, test_failing_report_reads_only_negative_slack
   * - 80
     - bd5oi_1's best BDD network over all 120 orders has 24 transistors with C on four devices in a row, and a wrong substitution can leave a device whose drain and source are one net, so a placer that draws one device per input in a row, or refuses such a device, stops before LVS (D2, network half)
     - high
     - ``net`` keeps such a device in the network and the CDL, and bd5oi_1 stays out of the sign-off cell list until the placer draws it
     - test_bd5oi_passes_with_one_inverter, test_bd5oi_cdl_names_the_inverter_net_after_its_literal; pending rows library:cell:bd5oi_1 and library:fault:t3_false_path
   * - 81
     - for AOI-type functions every variable order leaves at least one candidate whose wire opens a false path (!(a*b + c*d) in the order A, B, C, D lets B alone conduct), so a style that takes every candidate of Table 9.4 builds a wrong network
     - high
     - each candidate becomes a wire only when the whole plane still passes, tried one at a time in arc order (the Corollary); the fault entry bd5oi_1_t3_false_path_net takes that check out in a copy
     - test_one_candidate_accepted_and_one_rejected, test_every_order_of_bd5oi_keeps_two_candidates_as_switches, the fault bd5oi_1_t3_false_path_net in CI
   * - 82
     - the style keeps switches that other paths dominate, so bd5oi_1 comes out at 24 transistors with an inverter, where removing such switches one at a time, each checked on the whole plane, gives 16 (Section 9.7, path P3)
     - medium
     - none in this step: the bdd style is built as its issue gives it, with rejected candidates kept as switches on inverters, and the next steps draw bd5oi_1 with its inverter; the removal would change bd5oi_1's network and is stated in the design document
     - test_bd5oi_needs_no_more_than_sixteen_transistors, an expected failure
   * - 83
     - the T3 patch took the check out of the order search too, so the patched ``net`` kept another order (A, B, E, C, D, 16 devices against the committed 24), and the planned LVS half would fail on the reordered network whatever the false path
     - medium
     - the patch leaves the order search alone and builds the kept order once more with every candidate as a wire; the damaged network differs only at T6 and T13 and fails on exactly their two vectors
     - test_exhaustive_check_catches_the_t3_false_paths, the fault bd5oi_1_t3_false_path_net in CI
   * - 84
     - ``net`` can write a network with a switch whose two ends are one node, which ``check`` then refuses with status 2 instead of judging it
     - low
     - none: only the first T3 patch made such a switch, the unpatched style made none in about 2,800 generated networks of the review, and the present patch makes none
     - test_exhaustive_check_catches_the_t3_false_paths runs ``check`` on the damaged network
   * - 85
     - the design document quoted Table 9.4 as read in each plane's own function, but its NMOS column read in f_pd makes arc-1 of B the candidate in !(a*b + c*d), which as a wire conducts on 6 vectors outside f_pd
     - low
     - the document and the code's comment say that the Theorem is applied to each plane's own function, which is Table 9.4 with both columns read in f
     - test_a_node_of_each_kind_inside_a_bdd
   * - 86
     - at 8.0 ns the kit run meets typ with 0.599 ns to spare and the platform's repair_timing works at typ alone, so no path is repaired, a resize count of our cells reads 0 whatever their merit, and the cuts find no failing path (D3)
     - medium
     - the period is 5.2 ns, where the kit run fails at typ by 4.8 % of the period, chosen from kit runs at 5.3, 5.2 and 5.1 ns; the report gives the setup-violating endpoints of each repair_timing call and our instances that the resizer changed, and a zero count with no violating endpoint reads not exercised
     - the peakfind run of ``make`` (doc/blocks/peakfind.md); test_peakfind_repair.py on the 5.1 ns run's logs; test_clock_period_of_the_constraints_and_the_run
   * - 87
     - a window that ends at a flip-flop's D pin has no next delay arc, and at rank 1 the next-stage term on the path edge is too small for a one-edge comparison to catch a factor of 2 in it, while on the other edge it changes the sign of the gain (D4)
     - medium
     - at a flip-flop the term is the change in the setup time from the D pin's setup table at the capture clock's slew, at an output port it is zero and the page says so, and the one comparison simulates both edges with the real next cell and its load
     - test_a_flip_flop_adds_its_setup_change_at_the_capture_clock_slew, test_an_output_port_adds_nothing_on_either_edge, test_setup_by_hand_at_the_table_points; the comparison in the peakfind run of ``make``
   * - 88
     - the block passed any disagreement once one pending row for the estimate stood: with every estimate doubled on the recorded comparison and that row present, no failure was raised
     - high
     - each disagreeing figure needs its own row library:block:cuts_estimate:FIGURE, and a row whose figure agrees fails too
     - test_the_verdict_must_match_the_pending_list, test_a_doubled_estimate_fails_the_block_with_the_rows_now_pending
   * - 89
     - the limit of 35 % plus 3 ps cannot catch a factor of 2 in a next-stage term of a few picoseconds (simulated -0.2 ps, so any estimate from -3.3 to 2.9 ps agreed)
     - medium
     - the last kit cell's and the merged gate's output slews, from which the estimate's term is made, are compared with the simulated slews, where a factor of 2 shows
     - test_an_estimate_off_by_a_factor_of_two_disagrees (both ways), test_a_swapped_edge_disagrees
   * - 90
     - a non-unate next cell (xor2, mux2) was read with the largest arc of its pin whatever the path's sense (xor2 A rising at 50 ps and 10 fF: 0.140 ns from the positive arc against 0.124 ns from the path's), and the bench held its other input in the first sensitizing state, which need not invert as the path does
     - medium
     - Liberty arcs are taken only where their timing sense allows the input and output edges, and the bench holds the next cell's other inputs in states that switch it as the path does
     - test_a_non_unate_next_cell_takes_the_arc_of_the_paths_sense, test_the_bench_of_a_non_unate_next_cell_holds_it_inverting
   * - 91
     - the bench took the next cell's first sensitizing state while the estimate takes the slowest arc (a221oi_1 A1 rising: 0.182 against 0.2175 ns)
     - low
     - the bench simulates every state of the next cell's other inputs that switches it as the path does, with every window state, and keeps each circuit's slowest
     - test_the_plan_wires_the_window_as_the_netlist_does; the comparison in the peakfind run of ``make``
   * - 92
     - an inner net on two pins of the window lost only one pin capacitance in the bench (2.90 fF kept where both pins, 3.10 and 3.04 fF, are in the circuit), and no test held the inner loads
     - medium
     - the load of each net less every pin of the simulated cells on it
     - test_an_inner_net_on_two_pins_loses_both_pin_capacitances; the inner load in test_the_plan_wires_the_window_as_the_netlist_does
   * - 93
     - a window input that the function does not depend on made the bench stop with a KeyError, which the block does not catch
     - medium
     - such an input is tied low in the bench; a bench that cannot run is recorded as the comparison's failure
     - test_a_window_input_outside_the_function_is_tied
   * - 94
     - the sp factoring takes no common sum out of two products, so !((a + b)*(c + d)) gets 12 transistors and a pull-up stack of 4 where 8 and 2 are enough, which sets the estimate's nor and the drawn cell, and !((a + b)*(c + d) + e) is refused for a stack of 5
     - medium
     - none in this step: the factoring is the sp style's and predates the cuts, the kit has the first function as o22ai, and neither function ranks in the block now
     - test_a_common_sum_is_factored_out, an expected failure
   * - 95
     - no test fixed which pin of the next cell is read, so a change that took the slowest pin passed every test
     - low
     - a test with the window on pin D of a nor4_1
     - test_the_next_cells_own_pin_is_read
   * - 96
     - the swapped-edge test held without any swap, since one of its two rows already disagreed in the record
     - low
     - the test looks only at rows that agreed before the swap
     - test_a_swapped_edge_disagrees
   * - 97
     - at an output port the next-stage row compared 0 with 0 and read yes, and at a flip-flop the simulated term is the setup table read at the simulated slew
     - low
     - no next-stage row at a port, and the row at a flip-flop is called setup change
     - test_the_rows_name_their_figures_and_a_port_has_no_next_stage_row
   * - 98
     - every bench wrote its extraction under one signoff name, so two benches at once overwrote each other's files
     - low
     - the configuration is named after the bench's folder
     - test_a_merged_gate_without_its_layout_fails_in_a_configuration_named_after_its_folder
   * - 99
     - the design document gave pin capacitance as charge over the swing, not the whole case, and the specification's side-input row read as the slowest slew
     - low
     - both say what is done
     - reading of the characteriser's charge and state choice
