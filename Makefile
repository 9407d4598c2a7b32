# LNA IP: simulation, tests and sign-off

CONFIG  := signoff/lna.toml
BENCHES := sparam noise iip3 psrr func bias package nfcheck op probe
CORNERS := tt ss_cold ss_hot ff_cold
BENCH   ?= func
CORNER  ?= tt
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test signoff check setup record record-schematic crossings layout layout-png

# one bench at one corner, as while designing
sim: layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	  *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# lna_core drawn from layout/lna_core.tcl into build/layout. Magic exits 0
# whatever its script does, so the script's last line is the proof that it ran.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  </dev/null >magic.log 2>&1
	@grep -q '^LAYOUT DONE' build/layout/magic.log || \
	  { tail -20 build/layout/magic.log; echo "layout: Magic did not finish; see build/layout/magic.log" >&2; exit 1; }
	$(PYTHON_EXE) tools/extblock.py build/layout/lna_core.raw.gds build/layout/lna_core.gds

# the layout picture of the README, from the built GDS
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/lna_core.gds \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout.png

# Tcl measurement code
test:
	tclsh tests/all.tcl

# every row at every corner, with mismatch, then the drawn core alone
signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

# the test command of CI: suites first, then the whole sign-off
check:
	tclsh tools/check.tcl

setup:
	tools/setup.sh

# Copies the figures of a whole run, and the operating point and stage probe
# at every corner, into runs/, where the documents cite them. CI does not record.
record: layout
	signoff run $(CONFIG) || true
	mkdir -p runs/signoff runs/op runs/probe
	cp build/signoff/lna/spec/table.md build/signoff/lna/spec/values.csv runs/signoff/
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) op --corner $$corner >/dev/null && \
	  grep -E '^(dc|device|node) ' build/signoff/lna.sim.op/spec/op/$$corner/command.log > runs/op/$$corner.txt || exit 1; \
	  signoff sim $(CONFIG) probe --corner $$corner >/dev/null && \
	  grep -E '^[a-z0-9_]+ += ' build/signoff/lna.sim.probe/spec/probe/$$corner/run.log > runs/probe/$$corner.txt || exit 1; \
	done
	mkdir -p runs/nfcheck
	for corner in tt ss_hot; do \
	  signoff sim $(CONFIG) nfcheck --corner $$corner >/dev/null && \
	  grep -E ' = ' build/signoff/lna.sim.nfcheck/spec/nfcheck/$$corner/command.log > runs/nfcheck/$$corner.txt || exit 1; \
	done

# The main benches on the schematic core at every corner, without mismatch,
# beside the extracted figures of runs/signoff. CI does not run it.
record-schematic:
	mkdir -p runs/schematic
	for corner in $(CORNERS); do \
	  for bench in sparam noise iip3 psrr func; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --schematic --samples 0 2>&1 | \
	      grep -E "^$$bench $$corner: " || exit 1; \
	  done > runs/schematic/$$corner.txt; \
	done

# Each block's shortest bench at the crossings of the specification's ranges
# (runs/crossings/crossings.toml), with IIP3 and the whole circuit beside them.
# The figures and the rows they meet or miss go to runs/crossings/. CI does not run it.
CROSSINGS := ff_hot_low ss_bcs_hot ss_bcs_cold ff_wcs_cold
crossings:
	for corner in $(CROSSINGS); do \
	  for bench in sparam bias iip3 func; do \
	    signoff sim runs/crossings/crossings.toml $$bench --corner $$corner 2>&1 | \
	      grep -E "^$$bench $$corner: |^row " | grep -v mismatch; \
	  done > runs/crossings/$$corner.txt; \
	done
