# eurburst-classe-pa: one Makefile builds everything.
#   make          build, then the typical whole-circuit burst (signoff sim ... burst --corner tt), printing its figures
#   make test     what CI runs: the measurement scripts' tests, then `signoff run` on each configuration, whole
#   make build    xschem netlists of the leaf cells, pa_core extracted (make pex), the sequencer for d_cosim and as
#                 sg13g2 cells
#   make crossings  each block's shortest bench at the crossings of signoff/records/ (a record, outside CI)
#   make wcnt0    the burst at tt with WCNT = 0 (no charging acceleration); its result is recorded in the README
#   make wcnt-sweep  one wake-up at tt for each WCNT 0 to 7, two at a time (a record, doc/wcnt_sweep.csv)
#   make ramp     the supply ramp at power-up at ff_hot, EN low (a record)
#   make layout   pa_core and pa_cgbias drawn by Magic (layout/draw.tcl) into build/layout/; layout-png: doc/ PNGs
#   make pex      pa_core's and pa_cgbias's netlists for simulation (build/layout/*_pex.spice), which classe_pa
#                 simulates
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
CELLS := pa_buf pa_drv pa_core pa_cgbias pa_outnet
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/pa_clkgate.sv rtl/pa_seq.sv
STDLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# cores for each configuration's `signoff run`, one job a core; the configurations run side by side, and more
# jobs than cores slowed every run (pa at tt: 70 s in CI with twelve jobs, 40 s alone). classe_pa seven: its runs
# start in the order of its rows, the locked ones first; pa_core one: DRC, LVS, Magic's extraction with resistance
# and five ron runs, which signoff still ran two at a time (about 18 minutes, beside classe_pa's spec and faults);
# pa_cgbias one, for its first three minutes
CORES_classe_pa := 7
CORES_pa_core := 1
CORES_pa_cgbias := 1

.PHONY: all build test pytest signoff signoff-pa-core crossings wcnt0 wcnt-sweep ramp layout layout-png pex clean FORCE
.DELETE_ON_ERROR:

all: build pex
	signoff sim signoff/classe_pa.toml burst --corner tt

build: $(NETLISTS) build/seq/pa_seq.vvp build/seq/pa_seq_gates.spice build/burst_save.spice

build/xschem/%.spice: design/%.sch design/coil.sym tools/xschem_netlist.sh
	tools/xschem_netlist.sh $< build/xschem

# the sequencer for d_cosim in Icarus (the burst bench)
build/seq/pa_seq.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s pa_seq -o $@ $(RTL)

# the sequencer as the kit's cells on transistors (the pdn bench): Yosys, then pins mapped by name
build/seq/pa_seq_syn.v: $(RTL) flow/synth_seq.tcl
	@mkdir -p $(@D)
	LIB=$(STDLIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib OUT=$@ yosys -q -l build/seq/synth.log -c flow/synth_seq.tcl

build/seq/pa_seq_gates.spice: build/seq/pa_seq_syn.v tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< $(STDLIB)/spice/sg13g2_stdcell.spice $@

# the burst's .save cards: every MOS terminal node (the stress figures) and the vectors its post script reads;
# pa_core and pa_cgbias as simulated, extracted
SIMULATED := $(filter-out build/xschem/pa_core.spice build/xschem/pa_cgbias.spice,$(NETLISTS)) \
  build/layout/pa_core_pex.spice build/layout/pa_cgbias_pex.spice
build/burst_save.spice: bench/burst.sp design/pa_top.spice design/coil.spice $(SIMULATED) build/seq/pa_seq_gates.spice tools/savelist.py tools/stress.py
	$(PYTHON) tools/savelist.py bench/burst.sp $@ $(SIMULATED) design/coil.spice $(STDLIB)/spice/sg13g2_stdcell.spice \
	  -- rfo en ready vdd_int vsup xdut.gp xdut.gn

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout pex
	@mkdir -p build/signoff-logs; pids=""; \
	for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); j=$$(case $$n in classe_pa) echo $(CORES_classe_pa);; \
	  pa_core) echo $(CORES_pa_core);; *) echo $(CORES_pa_cgbias);; esac); \
	  echo "== signoff run -j $$j $$c (log build/signoff-logs/$$n.log)"; \
	  signoff run -j $$j $$c > build/signoff-logs/$$n.log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; cat build/signoff-logs/$$(basename $$c .toml).log; done; \
	exit $$rc

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/pa_core.gds build/layout/pa_cgbias.gds

layout: $(LAYOUTS)

# Magic leaves EXTBlock out of its GDS: layout/extblock.py adds it over each rppd
$(LAYOUTS) &: layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -E '^(CENTROID|SIZE|MAGIC DRC [a-z_]+: [0-9]+$$)' build/layout.log
	$${PYTHON_EXE:-python3} layout/extblock.py $(LAYOUTS)

# the drawn cells for simulation: Magic's devices and capacitance (seconds); pa_core with wire and p-well resistance
# computed from the drawn geometry by layout/pa_core_pex.py (Magic's own resistance extraction takes about 14
# minutes), pa_cgbias with its fingers merged by layout/merge_fingers.py (Magic finds 437 fingers, each a PSP
# instance: the pa bench took three times as long)
pex: build/layout/pa_core_pex.spice build/layout/pa_cgbias_pex.spice

build/layout/pex/%_c.spice: build/layout/%.gds layout/extract_c.tcl
	@mkdir -p $(@D)
	cd $(@D) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract_c.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@

build/layout/pa_core_pex.spice: build/layout/pex/pa_core_c.spice layout/draw.tcl layout/pa_core_pex.py
	$(PYTHON) layout/pa_core_pex.py layout/draw.tcl $< $@

build/layout/pa_cgbias_pex.spice: build/layout/pex/pa_cgbias_c.spice layout/merge_fingers.py layout/pa_core_pex.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-png: $(LAYOUTS) layout/png.py
	$${PYTHON_EXE:-python3} layout/png.py build/layout/pa_core.gds doc/pa_core_layout.png
	$${PYTHON_EXE:-python3} layout/png.py build/layout/pa_cgbias.gds doc/pa_cgbias_layout.png

signoff-pa-core: build layout
	signoff run signoff/pa_core.toml

# crossings that the five corners do not hold: each block's shortest bench once (a record, outside CI; doc/crossings.md)
CROSSINGS := x_ss_cold_1v1,x_ss_hot_1v1,x_ff_hot_1v0,x_ss_bcs,x_ff_wcs
crossings: build layout pex
	signoff sim signoff/records/crossings.toml bufloop bufstart dutyloop pa --corner $(CROSSINGS) --samples 0 --out build/crossings/classe_pa
	signoff sim signoff/records/crossings_cgbias.toml vcg --corner $(CROSSINGS) --out build/crossings/pa_cgbias
	signoff sim signoff/records/crossings_core.toml ron --schematic --corner $(CROSSINGS) --out build/crossings/pa_core

clean:
	rm -rf build

# ---- SEQUENCER BENCH AND FLOW
#   make seq      the sequencer's self-checking Icarus bench and reset test from X (bench/tb_pa_seq.sv), into SEQ_DIR;
#                 prints failures, checks and unknown_outputs, and fails if it did not run to its end
#   make flow     pa_seq through the kit's stock OpenROAD flow (flow/flow.sh) into build/flow/; prints
#                 route_violations and the worst setup and hold slack over the slow and fast corners, 5 % derate
SEQ_DIR ?= build/seq/tb
.PHONY: seq flow

seq: bench/tb_pa_seq.sv $(RTL)
	@mkdir -p $(SEQ_DIR)
	@iverilog -g2012 -Wall -s tb_pa_seq -o $(SEQ_DIR)/tb_pa_seq.vvp bench/tb_pa_seq.sv $(RTL)
	@rc=0; vvp -n $(SEQ_DIR)/tb_pa_seq.vvp > $(SEQ_DIR)/tb_pa_seq.log || rc=$$?; cat $(SEQ_DIR)/tb_pa_seq.log; \
	for f in failures checks unknown_outputs; do grep -Eq "^$$f = [0-9]+$$" $(SEQ_DIR)/tb_pa_seq.log || rc=1; done; \
	test $$rc -eq 0 || { echo "seq: the bench stopped (exit $$rc) or printed no figures" >&2; exit 1; }

flow: $(RTL) flow/flow.sh flow/config.mk flow/pa_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/sta_corner.tcl tools/flowfig.py
	NUM_CORES=2 flow/flow.sh

# ---- MODEL (model/)
#   make model          the model bench at tt: block benches, the model and the pa deck on transistors
#   make model-records  the model against supply (0.9 to 1.2 V) and temperature (-40 to 85 C) at tt, and the wake time
#                       against WCNT 0..7, with the pa bench on transistors at three points beside it (a record,
#                       outside CI): CSV files in build/records/model/
.PHONY: model model-records
model: build pex
	signoff sim signoff/classe_pa.toml model --corner tt --samples 0 --out build/sim/model

# signoff sim exits 1 where a row misses at a point (0.9 and 1.2 V lie outside the supply range), so its exit is not
# taken; model/records.py fails on any run that printed no figures
MODEL_REC := build/records/model
model-records: build pex
	-signoff sim -j 2 signoff/records/model.toml model_sweep --corner tt --samples 0 --at vdd=0.9,1.0,1.05,1.1,1.2 --out $(MODEL_REC)/supply
	-signoff sim -j 2 signoff/records/model.toml model_sweep --corner tt --samples 0 --at temp=-40,0,27,85 --out $(MODEL_REC)/temp
	-signoff sim -j 2 signoff/classe_pa.toml pa --corner tt --samples 0 --at vdd=0.9,1.2 --out $(MODEL_REC)/pa_supply
	-signoff sim -j 1 signoff/classe_pa.toml pa --corner tt --samples 0 --at temp=-40 --out $(MODEL_REC)/pa_temp
	$(PYTHON) model/records.py $(MODEL_REC)

# ---- RECORDS (outside CI; signoff/records/)
wcnt0: build pex
	signoff sim signoff/records/wcnt.toml burst --corner tt --samples 0 --at wcnt=0 --out build/records/wcnt0

# bench wake at tt for each count, each in its own folder, WCNT_JOBS at a time, the long counts (0 to 3) first; a run
# that fails is kept in the table with its cause (tools/wcnt_table.py reads each folder's log, post log and raw file)
WCNTS := 0 1 2 3 4 5 6 7
WCNT_JOBS ?= 2
wcnt-sweep: build pex
	$(MAKE) -j$(WCNT_JOBS) $(WCNTS:%=build/records/wcnt/%.rc)
	$(PYTHON) tools/wcnt_table.py doc/wcnt_sweep.csv build/records/wcnt $(WCNTS)

build/records/wcnt/%.rc: FORCE
	@mkdir -p $(@D)
	nice -n 5 signoff sim signoff/records/wcnt.toml wake --corner tt --samples 0 --at wcnt=$* \
	  --out build/records/wcnt/$* > build/records/wcnt/$*.log 2>&1; echo $$? > $@

ramp: build pex
	nice -n 5 signoff sim signoff/records/ramp.toml ramp --corner ff_hot --samples 0 --out build/records/ramp

FORCE:
