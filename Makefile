# filterforward: the main job and the test command.
#   make sim    the whole modulator at typical for the three DC inputs, printing each weighted mean
#   make test   the project's sign-off run; fails unless its verdict is SIGNOFF PASS or SIGNOFF OPEN
#   make bench B=settle C=ss_cold   one bench at one corner while designing
CONFIG := signoff/filterforward.toml
B ?= dc
C ?= tt

.PHONY: sim test bench clean

sim:
	signoff sim $(CONFIG) dc --corner tt --at din=-0.5,0,0.5

test:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make test: $$last";; \
	  *) echo "make test: the verdict is not SIGNOFF PASS or SIGNOFF OPEN: $$last"; exit 1;; \
	esac

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

clean:
	rm -rf build
