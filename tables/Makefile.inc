# Sizing tables: make tables (each CSV is one ngspice run, so -j2 runs two at a time)

TABLE_CORNERS := tt ss_cold ff_hot
TABLE_SCRIPTS := tables/spice.py
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS), \
	build/tables/gmid_nmos_$(corner).csv build/tables/gmid_pmos_$(corner).csv \
	build/tables/ron_$(corner).csv build/tables/ioff_$(corner).csv \
	build/tables/gate_delay_$(corner).csv)

.PHONY: tables
tables: $(TABLE_FILES)

build/tables/gmid_nmos_%.csv: tables/gmid.py $(TABLE_SCRIPTS)
	python3 tables/gmid.py nmos $*

build/tables/gmid_pmos_%.csv: tables/gmid.py $(TABLE_SCRIPTS)
	python3 tables/gmid.py pmos $*

build/tables/ron_%.csv: tables/ron.py $(TABLE_SCRIPTS)
	python3 tables/ron.py $*

build/tables/ioff_%.csv: tables/ioff.py $(TABLE_SCRIPTS)
	python3 tables/ioff.py $*

build/tables/gate_delay_%.csv: tables/gate_delay.py $(TABLE_SCRIPTS)
	python3 tables/gate_delay.py $*
