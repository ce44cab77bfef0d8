# filterforward: the main job, the tests and the benchmarks.
#   make sim     the whole modulator at typical for the three DC inputs, printing each weighted mean of
#                the transistors and of the model (the agree bench)
#   make test    the measurement scripts' tests, the layouts, then every sign-off configuration (side by
#                side); fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN
#   make layout  the drawn cells' GDS in build/gds (integ1 last: it reads the others), and the drawn leaves'
#                extracted netlists with their parallel fingers merged in build/merged
#   make bench B=settle C=ss_cold   one bench at one corner while designing
#   make crossings  each block's shortest bench once at the corner crossings (perf/crossings.toml)
#   make model-records  the model bench at every corner, then SNDR against amplitude, overload recovery
#                and 2^18-point spectra on the model (build/model/records); make model-plots draws them
#   make speed   30 cycles of the dc deck's circuit at tt, RUNS copies at once: seconds a cycle and
#                ngspice's time points and iterations
#   make watch   the speed deck at corner C and din D with perf/newton_watch.c preloaded: the time points
#                whose Newton iterates put a node of a PSP device beyond 5 V, by nanosecond of the cycle
#   make decim   the sinc3 decimator's self-checking bench in Icarus, driven by the real-number model
#   make agree   the transistor modulator against its model at every corner and DC input, as CI runs it
#                (twelve runs of 23 to 30 min each, eight at once)
#   make flow    the decimator through the kit's OpenROAD flow into build/flow: slack at the slow and fast
#                corners and the routed layout's violations
CONFIGS := signoff/filterforward.toml signoff/integ1.toml
B ?= agree
C ?= tt
RUNS ?= 8
MERGED := ota1 sc1 integ1
DECIM_DIR ?= build/decim

.PHONY: sim test unit layout signoff bench speed watch crossings decim flow agree model-records model-plots clean

sim: layout
	signoff sim signoff/filterforward.toml agree --corner tt --samples 0 --at din=-0.5,0,0.5

test: unit layout signoff

unit:
	python3 tests/run.py

signoff:
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  signoff run $$c $(SIGNOFF_ARGS) > build/signoff-$$n.log 2>&1 & \
	done; wait
	@status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  cat build/signoff-$$n.log; \
	  last=$$(tail -n 1 build/signoff-$$n.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make test: $$n: $$last";; \
	    *) echo "make test: $$n: the verdict is not SIGNOFF PASS or SIGNOFF OPEN: $$last"; status=1;; \
	  esac; \
	done; exit $$status

# A leaf that signoff cannot extract (a layout that does not match) gets no merged netlist: signoff's lvs
# judges it, and every simulation of it fails for the missing file.
layout:
	@mkdir -p build/gds build/merged
	@for script in layout/sc1.py layout/ota1.py layout/sccmfb.py layout/integ1.py; do \
	  echo "klayout $$script"; \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r $$script || exit 1; \
	done
	@for cell in $(MERGED); do \
	  rm -f build/merged/$$cell.spice; \
	  if signoff extract layout/extract.toml $$cell; then \
	    python3 layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	  else \
	    echo "make layout: signoff extract failed on $$cell (above), so build/merged/$$cell.spice is not written"; \
	  fi; \
	done

bench: layout
	signoff sim signoff/filterforward.toml $(B) --corner $(C) --samples 0

speed: layout
	signoff sim perf/speed.toml speed --corner tt -j $(RUNS) --out build/speed \
	  --at din=$$(python3 -c "print(','.join(str(round(-0.5+i/max($(RUNS)-1,1),3)) for i in range($(RUNS))))") >/dev/null
	@for log in build/speed/spec/speed/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$log)) '\
	    /^Total analysis time/ {t=$$NF} /^Accepted timepoints/ {a=$$NF} /^Rejected timepoints/ {r=$$NF} \
	    /^Transient iterations =/ {i=$$NF} \
	    END {if (t == "") {print run ": no rusage in the log"; exit 1} \
	         printf "%s: %.2f s a cycle, %d accepted and %d rejected time points, %d iterations\n", run, t/30, a, r, i}' $$log; \
	done

WATCH_DIR ?= build/watch
D ?= 0.5
watch: layout
	@mkdir -p $(WATCH_DIR)
	gcc -O2 -shared -fPIC -o $(WATCH_DIR)/newton_watch.so perf/newton_watch.c -ldl -lm
	LD_PRELOAD=$(abspath $(WATCH_DIR))/newton_watch.so NEWTON_WATCH_LOG=newton_watch.txt \
	  signoff sim perf/speed.toml speed --corner $(C) --at din=$(D) -j 1 --out $(WATCH_DIR) >/dev/null || true
	@python3 perf/watch_summary.py $(WATCH_DIR)/spec/speed/*/newton_watch.txt

# signoff sim exits non-zero where a row is missed; the records run on every corner's parameters anyway
model-records: layout
	-signoff sim signoff/filterforward.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/model
	python3 benches/model_records.py build/model/spec/model build/model/records

model-plots:
	python3 benches/model_plots.py build/model/records

crossings: layout
	signoff sim perf/crossings.toml ota1_ac ota1_cm ota2 ota2_cm comp switch settle --out build/crossings \
	  --corner ss_1v08_m40,ff_1v08_85,ss_1v32_85,ff_1v32_m40,sf_1v2_27,fs_1v2_27,ff_wcs_1v32_85,ss_bcs_1v08_m40,ss_bcs_1v08_85

decim:
	@mkdir -p $(DECIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(DECIM_DIR)/decim_tb.vvp benches/decim_tb.sv rtl/sinc3.sv model/filterforward_rnm.sv
	vvp -n $(DECIM_DIR)/decim_tb.vvp

flow:
	bash flow/run.sh

agree: layout
	signoff sim signoff/filterforward.toml agree --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8 \
	  --at din=-0.5,0,0.5 --out build/agree

clean:
	rm -rf build
