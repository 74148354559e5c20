# Layout of the comparator pair (included from the Makefile).
#   make layout        build/gds/dunsar_comppair.gds from layout/dunsar_comppair.tcl (Magic, kit device generators),
#                      and its extraction with parallel fingers merged, which the channel's benches simulate
#   make layout-png    doc/comppair-layout.png from that GDS
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/gds/dunsar_comppair.gds build/extracted/dunsar_comppair.merged.spice

# signoff's extraction (capacitance only, signoff/comppair.toml), then the fingers merged. The empty
# pair_extracted makes signoff extract with Magic instead of handing back the merged netlist.
build/extracted/dunsar_comppair.merged.spice: build/gds/dunsar_comppair.gds layout/merge_parallel.py signoff/comppair.toml $(NETLISTS)
	signoff extract -D pair_extracted= signoff/comppair.toml dunsar_comppair > build/gds/dunsar_comppair.extract.log 2>&1 \
		|| { tail -20 build/gds/dunsar_comppair.extract.log; exit 1; }
	python3 layout/merge_parallel.py build/extracted/dunsar_comppair.spice $@

build/gds/dunsar_comppair.gds: layout/dunsar_comppair.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dunsar_comppair.tcl < /dev/null > build/gds/dunsar_comppair.log 2>&1 \
		|| { tail -20 build/gds/dunsar_comppair.log; exit 1; }
	@grep -q '^dunsar_comppair: ' build/gds/dunsar_comppair.log || { tail -20 build/gds/dunsar_comppair.log; exit 1; }
	@test -s $@

layout-png: build/gds/dunsar_comppair.gds
	$(PYTHON_EXE) layout/png.py $< doc/comppair-layout.png
