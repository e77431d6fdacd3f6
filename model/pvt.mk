# Development runs of Slorq over the whole range of temperature and supply
# (docs/pvt.md; model/pvt.py): the block benches retime, div and pfd and the
# characteriser's bench model at each process corner at both ends of
# temperature (-40, 85 C) and supply (1.71, 1.89 V). Not a sign-off check.
# Two ngspice runs at a time at nice 5; some hours for all twelve.
#   make -f model/pvt.mk pvt                       every combination
#   make -f model/pvt.mk pvt PVT_COMBOS="ss/-40/1.71 ff/85/1.89"
PVT_OUT ?= build/dev/pvt
PVT_COMBOS ?= all
PVT_PY ?= python3

.PHONY: pvt pvt-table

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
