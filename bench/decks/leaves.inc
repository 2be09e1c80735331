* leaves.inc: every leaf of Inskew (spice/), for a deck of this folder run alone. Under the
* sign-off (bench/spicerun.py, run_deck) the bench's netlist stands in its place.
.include ../../spice/bias.spice
.include ../../spice/pfd.spice
.include ../../spice/lockwin.spice
.include ../../spice/cp.spice
.include ../../spice/nonovl.spice
.include ../../spice/dtlf.spice
.include ../../spice/gm.spice
.include ../../spice/vco.spice
.include ../../spice/div.spice
.include ../../spice/quad.spice
