# Nerlock: resonant second-order gm-C section on SKY130.
#   make sim    every bench at tt through `signoff sim` (no mismatch), then the results tables
#   make test   pytest, then `signoff run` on each configuration in signoff/, then the pending list
#   make gmid   gm/ID tables of nfet_01v8 and pfet_01v8 (nerlock/gmid.py) into build/gmid
#   make corners  every bench at slow_cold and fast_hot too (a longer, recorded sweep)
#   make plots  doc/ac_tt.png, step_tt.png and noise_tt.png from the tt runs (after make sim),
#               doc/ac_corners.png and thd_amplitude.png from the record (after make record)
#   make bank   cells/nerlock_bias.spice typed out by nerlock/bank.py
#   make crossings  block benches, ac, step and thd at the crossings, and thd with 30 mismatch
#               samples at ff 1.98 V 0 C, outside CI, into build/crossings.md
#   make attribution  mismatch of G and 1-alpha by device group at three corners (nerlock/attribute.py)
#   make record  outside CI: THD and gain against amplitude (transistors and model), 300 mismatch
#               samples of ac, the widest iref tolerance that keeps them in 8-12 kHz and the AC
#               response at three corners, into doc/record.md (nerlock/record.py)
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/nerlock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac step noise thd supply tone loops model ota bias buf
CORNER  ?= tt

VENV_STAMP := $(VENV)/.installed

.PHONY: venv gds build-dir sim corners crossings attribution record test pytest signoff pending gmid plots bank clean $(addprefix sim-,$(BENCHES))

sim: $(VENV_STAMP) gds build-dir $(addprefix sim-,$(BENCHES))
	@for b in $(BENCHES); do echo "== $$b ($(CORNER))"; cat build/signoff/nerlock.sim.$$b/spec/table.md; done

$(addprefix sim-,$(BENCHES)): sim-%: $(VENV_STAMP) gds build-dir
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 > build/sim-$*.log 2>&1 || (cat build/sim-$*.log; exit 1)

corners:
	$(MAKE) sim CORNER=slow_cold
	$(MAKE) sim CORNER=fast_hot

# crossings of the specification's ranges, one run at a time
CROSS_CONFIG := signoff/crossings/nerlock_crossings.toml
CROSS_ALL    := ss_1v62_0c ss_1v62_70c ff_1v62_70c ff_1v98_0c \
                ss_1v62_0c_rclow ss_1v98_0c_rclow ff_1v62_70c_rchigh ff_1v98_70c_rchigh
CROSS_STEP   := ss_1v62_0c ss_1v62_70c ff_1v62_70c ff_1v98_0c ss_1v62_0c_rclow ff_1v62_70c_rchigh
CROSS_RUNS   := $(foreach b,ac buf bias,$(addprefix $(b).,$(CROSS_ALL))) $(addprefix step.,$(CROSS_STEP)) \
                $(addprefix thd.,$(CROSS_STEP)) $(addprefix ota.,$(CROSS_ALL))
# mismatch samples where a figure is worst: THD at ff, 1.98 V, 0 C (review W1)
CROSS_SAMPLED := thd.ff_1v98_0c
CROSS_SAMPLES := 30
CROSS_JOBS    ?= 2

crossings: $(VENV_STAMP) gds build-dir
	@rm -rf build/crossings && mkdir -p build/crossings/samples
	@for r in $(CROSS_RUNS); do \
	  b=$${r%%.*}; c=$${r#*.}; echo "== $$b at $$c"; \
	  signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 -j 1 --out build/signoff/crossings/$$r \
	    > build/crossings/$$r.log 2>&1; echo $$? > build/crossings/$$r.rc; \
	done
	@for r in $(CROSS_SAMPLED); do \
	  b=$${r%%.*}; c=$${r#*.}; echo "== $$b at $$c, $(CROSS_SAMPLES) samples"; \
	  signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples $(CROSS_SAMPLES) -j $(CROSS_JOBS) \
	    --out build/signoff/crossings/$$r.samples > build/crossings/samples/$$r.log 2>&1; \
	  echo $$? > build/crossings/samples/$$r.rc; \
	done
	@$(PYTHON) -m nerlock.crossings build/crossings --crossings "$(CROSS_ALL)" \
	  --sampled "$(CROSS_SAMPLED)" --samples $(CROSS_SAMPLES) > build/crossings.md; rc=$$?; \
	  cat build/crossings.md; exit $$rc

# mismatch attribution of G and 1-alpha by device group, on the schematic, at the three corners
attribution: $(VENV_STAMP) build-dir
	@mkdir -p build/attribution
	@for c in tt slow_cold fast_hot; do \
	  NERLOCK_JOBS=4 signoff sim $(CROSS_CONFIG) mismatch --corner $$c --samples 0 --schematic \
	    --out build/signoff/attribution/$$c > build/attribution/$$c.log 2>&1 || { cat build/attribution/$$c.log; exit 1; }; \
	  cp build/signoff/attribution/$$c/spec/mismatch/$$c/command.log build/attribution/$$c.txt; \
	done
	@$(PYTHON) -m nerlock.attribute --table build/attribution/tt.txt build/attribution/slow_cold.txt build/attribution/fast_hot.txt

# long records, one run at a time; each run keeps its command, start date, wall time and status
RECORD_CONFIG  := signoff/record/nerlock_record.toml
RECORD_CORNERS := tt slow_cold fast_hot
RECORD_THD     ?= tt slow_cold fast_hot
RECORD_JOBS    ?= 2
RECORD_RUNS    := $(addprefix thd_sweep_,$(RECORD_THD)) $(addprefix ac300_,$(RECORD_CORNERS)) \
                  $(addprefix ac_,$(RECORD_CORNERS)) $(addprefix model_,$(RECORD_CORNERS))
# iref tolerances tried at most, each a pair of 300-sample runs that nerlock.record names
# from the runs before it
RECORD_IREF_STEPS := 8

# one run, named by the shell variable r, with the command cmd (its --out is added here)
RECORD_ONE = cmd="$$cmd --out build/signoff/record/$$r"; echo "== $$cmd"; \
	  echo "$$cmd" > build/record/$$r.cmd; date > build/record/$$r.date; start=$$(date +%s); \
	  $$cmd > build/record/$$r.log 2>&1; echo $$? > build/record/$$r.rc; \
	  echo $$(( $$(date +%s) - start )) > build/record/$$r.seconds

record: $(VENV_STAMP) gds build-dir
	@rm -rf build/record && mkdir -p build/record
	@for r in $(RECORD_RUNS); do \
	  case $$r in \
	    thd_sweep_*) cmd="signoff sim $(RECORD_CONFIG) thd_sweep --corner $${r#thd_sweep_} --samples 0 -j 1";; \
	    ac300_*) cmd="signoff sim $(CONFIG) ac --corner $${r#ac300_} --samples 300 -j $(RECORD_JOBS)";; \
	    ac_*) cmd="signoff sim $(CONFIG) ac --corner $${r#ac_} --samples 0 -j 1";; \
	    model_*) cmd="signoff sim $(CONFIG) model --corner $${r#model_} --samples 0 -j 1";; \
	  esac; \
	  $(RECORD_ONE); \
	done
	@n=0; while :; do \
	  plan=$$($(PYTHON) -m nerlock.record --iref-next --runs build/record) || exit 1; \
	  [ -n "$$plan" ] || break; \
	  n=$$((n + 1)); [ $$n -le $(RECORD_IREF_STEPS) ] || { echo "record: no iref tolerance found in $(RECORD_IREF_STEPS) steps"; exit 1; }; \
	  set -- $$plan; \
	  r=iref$$1_low; cmd="signoff sim $(CONFIG) ac --corner $$2 --samples 300 -j $(RECORD_JOBS) --at irefscale=$$3"; \
	  $(RECORD_ONE); \
	  r=iref$$1_high; cmd="signoff sim $(CONFIG) ac --corner $$4 --samples 300 -j $(RECORD_JOBS) --at irefscale=$$5"; \
	  $(RECORD_ONE); \
	done
	@$(PYTHON) -m nerlock.record --runs build/record --thd-corners "$(RECORD_THD)" --out doc/record.md

# distortion budget: A1, A2, A3 driven with the section's phasors (nerlock/budget.py), outside
# CI, one run after another, tabled into build/budget.md
BUDGET_CONFIG := signoff/budget/nerlock_budget.toml
BUDGET_RUNS   := tt slow_cold fast_hot fast_hot_samples

.PHONY: budget
budget: $(VENV_STAMP) gds build-dir
	@rm -rf build/budget && mkdir -p build/budget
	@for r in $(BUDGET_RUNS); do \
	  case $$r in \
	    *_samples) opts="--corner $${r%_samples} --samples 5 -j 2";; \
	    *) opts="--corner $$r --samples 0 -j 1";; \
	  esac; \
	  cmd="signoff sim $(BUDGET_CONFIG) budget $$opts --out build/signoff/budget/$$r"; echo "== $$cmd"; \
	  $$cmd > build/budget/$$r.log 2>&1 || { cat build/budget/$$r.log; exit 1; }; \
	done
	@$(PYTHON) -m nerlock.budget --table $(addprefix build/signoff/budget/,$(BUDGET_RUNS)) > build/budget.md; \
	  rc=$$?; cat build/budget.md; exit $$rc

test: $(VENV_STAMP) pytest gds signoff pending

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (unmet rows and parts not built yet)"
	@cat signoff/pending

plots: $(VENV_STAMP)
	$(PYTHON) -m nerlock.plots --thd-corners "$(RECORD_THD)"

gmid: $(VENV_STAMP)
	$(PYTHON) -m nerlock.gmid --out build/gmid

bank: $(VENV_STAMP)
	$(PYTHON) -m nerlock.bank > cells/nerlock_bias.spice.new
	mv cells/nerlock_bias.spice.new cells/nerlock_bias.spice

clean:
	rm -rf build

build-dir:
	@mkdir -p build

# drawn cells into build/gds (signoff builds nothing)
gds: $(VENV_STAMP)
	$(PYTHON) layout/core.py

# project Python environment (the benches' post steps use it too)
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
