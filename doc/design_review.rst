Design review
=============

Before design work, reviewers who had only the requirements and the plan looked for faults in it, and a second set of cases came later from a reading of the plan and the specification. Each finding below held for the plan. The last column names the test or run that covers it now, or the row of signoff/pending that stands for it until its part is built.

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
     - test_misses; the bridge-arc and T3 faults are pending rows
   * - 5
     - the ihp-sg13g2 platform never reads ADDITIONAL_LIBS, so the cells run of peakfind maps to kit cells only and allcells stops in synthesis
     - high
     - our Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the block fails when none of our cells is used
     - pending rows block:allcells and block:peakfind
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
