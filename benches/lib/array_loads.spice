* ------------------------------------------------------------------------
* array_loads.spice  wiring of the drawn column and the array
* ------------------------------------------------------------------------
* Benches that stand in for the other columns take their wiring from these
* parameters. tests/test_array_loads.py compares every figure marked
* "extraction" with build/extracted/CELL.spice (the capacitance-only
* extractions of the drawn column and replica column, `signoff extract
* signoff/column.toml column replica_column`, which `make build` runs) and
* fails on a difference over 10 %. Each figure is the sum of every
* capacitor on the net in one cell.

* ---------------------------------------------------------------- one column, extraction
.param c_wl_inner   = 2.81f     $ extraction: wl1 to wl14, two neighbouring rows
.param c_wl_edge    = 1.53f     $ extraction: wl0 and wl15, one neighbouring row
.param c_bl_wire    = 7.21f     $ extraction: bl
.param c_blb_wire   = 7.15f     $ extraction: blb
.param c_sae_column = 2.03f     $ extraction: sae, tail and reset gates' strap
.param c_pre_column = 0.43f     $ extraction: pre_n
.param c_wden_column  = 0.41f   $ extraction: wden
.param c_latch_column = 1.70f   $ extraction: latch

* ---------------------------------------------------------------- one column, devices
* Charge of the two access gates of one cell as a row rises to 0.9 V at
* slow, taken as a capacitance where a row's cells are not simulated
.param c_wl_gates   = 0.75f

* ---------------------------------------------------------------- replica row
* The replica row carries the heaviest row's wiring: its sixteen cells'
* wordlines in the replica column, and a route across the array held to the
* rest. Until the array is drawn as one, the route is that difference.
.param c_rwl_replica = 37.07f   $ extraction: replica_column rwl
.param c_rwl_route   = {16 * c_wl_inner - c_rwl_replica}

* ---------------------------------------------------------------- between columns
* The phase lines leave each column as a pin on Metal1 and are joined across
* the array by wire that is not drawn yet. It is estimated at 0.2 fF/um over
* sixteen columns at the drawn pitch and 20 um to the periphery's buffers.
.param column_pitch = 7.065     $ extraction: width of the column cell, um
.param c_phase_route = {0.2f * (16 * column_pitch + 20)}
