# gm_cell layout: the GDS from layout/gm_cell.tcl (Magic, batch) and its picture.
# Included by the Makefile; alone: make -f layout/layout.mk layout   (from the project's root)
#   make layout       build/gds/gm_cell.gds (never committed)
#   make layout-png   docs/gm_cell_layout.png, drawn from that GDS by layout/plot_layout.py
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/gm_cell.gds

# Magic returns 0 even when a script stops on an error, so the GDS is removed first and must be
# written anew, and the script's last line must be in the log.
build/gds/gm_cell.gds: layout/gm_cell.tcl layout/layout.mk
	mkdir -p build/gds
	rm -f $@
	GM_CELL_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl \
	  </dev/null >build/gds/gm_cell.log 2>&1 || true
	@if [ -s $@ ] && grep -q "^gm_cell: wrote" build/gds/gm_cell.log; then \
	  grep "^gm_cell:" build/gds/gm_cell.log; \
	else \
	  rm -f $@; tail -20 build/gds/gm_cell.log; echo "layout: Magic did not write $@"; exit 1; \
	fi

layout-png: docs/gm_cell_layout.png

docs/gm_cell_layout.png: build/gds/gm_cell.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@ --width 1000

.PHONY: layout layout-png
