# tests/seeds.sh — the committed seeds of make test's draws, one named constant per draw (make
# test prints them in its header; make score SEED=<n> draws with its own seed instead)
# the arc, table and point of each cell's Liberty re-simulated at each corner (tests/resim.tcl plan)
SEED_RESIM=4242
# the random points inside every Liberty's tables (tests/resim.tcl plan, 50 per corner)
SEED_POINTS=4243
# the random 4-phase codes through each routed macro in Icarus (tests/rca_random.tcl)
SEED_RCA=4244
# the length of the environment variable the R+C extraction is repeated under (tests/rep_check.sh)
SEED_REP_PAD=317
