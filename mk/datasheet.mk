# datasheet plots and results table, drawn from the folders of one sign-off run
RUNS ?= build/signoff/cobble_bias/spec
RUN_LABEL ?= signoff run signoff/cobble_bias.toml

.PHONY: plots datasheet-table

plots:
	python3 -m measure.datasheet_plots --runs $(RUNS) --out doc --label "$(RUN_LABEL)"

datasheet-table:
	python3 -m measure.datasheet_table --values $(RUNS)/values.csv --config signoff/cobble_bias.toml \
	  --out doc/datasheet_results.rst --label "$(RUN_LABEL)"
