* corner.inc: the typical corner (tt: 0.7 V, 25 C, R and C nominal, wire loads x 1), so that a
* deck of this folder runs alone with `ngspice -b bench/decks/NAME.sp` from the project's root.
* Under the sign-off (bench/spicerun.py, run_deck) the corner's own header stands in its place.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.control
set num_threads=1
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
.endc
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1.0
