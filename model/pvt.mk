# Development runs of Slorq over the whole range of temperature and supply
# (docs/pvt.md; model/pvt.py): the block benches retime, div and pfd and the
# characteriser's bench model at each process corner at both ends of
# temperature (-40, 85 C) and supply (1.71, 1.89 V). Not a sign-off check.
# Two ngspice runs at a time at nice 5; some hours for all twelve.
#   make -f model/pvt.mk pvt                       every combination
#   make -f model/pvt.mk pvt PVT_COMBOS="ss/-40/1.71 ff/85/1.89"
#   make -f model/pvt.mk pvt-loop COMBO=ff/85/1.89  the transistor loop at one
#                                                  (make loop-pvt)
PVT_OUT ?= build/dev/pvt
PVT_COMBOS ?= all
PVT_PY ?= python3
# the cells the benches simulate (the pump's extraction, every other block's
# schematic): by default those of one typical model run (below)
PVT_CELLS ?= $(PVT_OUT)/ref/spec/model/typical/cells.spice

.PHONY: pvt pvt-table pvt-loop

# the cells that signoff hands the model bench (the pump's extraction, every
# other block's schematic), from one typical model run
$(PVT_OUT)/ref/spec/model/typical/cells.spice:
	signoff sim signoff/slorq.toml model --corner typical --out $(PVT_OUT)/ref

# every run goes on after a failed one; the target fails if any failed
pvt: $(PVT_OUT)/ref/spec/model/typical/cells.spice
	rc=0; \
	nice -n 5 $(PVT_PY) model/pvt.py decks $(PVT_OUT) $(PVT_COMBOS) --bench retime --bench div --bench pfd --jobs 2 || rc=1; \
	$(PVT_PY) model/pvt.py model $(PVT_OUT) $(PVT_COMBOS) --runs 2 || rc=1; \
	$(PVT_PY) model/pvt.py table $(PVT_OUT) || rc=1; \
	exit $$rc

pvt-table:
	$(PVT_PY) model/pvt.py table $(PVT_OUT)

# the transistor loop at COMBO (PROCESS/TEMP/VDD): the whole characterisation
# there, the logic's band and code on the model, the closed loop; two ngspice
# runs at a time while characterising; recorded in $(PVT_OUT)/NAME/loop.json
# (a run that fails or does not lock too) and the tables in
# $(PVT_OUT)/table.md; fails where the run failed or did not lock
pvt-loop: $(PVT_CELLS)
	@test -n "$(COMBO)" || { echo "pvt-loop: give COMBO=PROCESS/TEMP/VDD, e.g. COMBO=ff/85/1.89"; exit 2; }
	rc=0; $(PVT_PY) model/pvt.py loop $(PVT_OUT) $(COMBO) --runs 2 --cells $(PVT_CELLS) || rc=$$?; \
	$(PVT_PY) model/pvt.py table $(PVT_OUT) > $(PVT_OUT)/table.md; \
	cat $(PVT_OUT)/table.md; exit $$rc
