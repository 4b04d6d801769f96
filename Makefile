# Huacol build

IVERILOG ?= iverilog
BUILD := build

.PHONY: all rtl test clean

all: rtl

rtl: $(BUILD)/rtl/trim_search.vvp

$(BUILD)/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

test:
	python3 -m pytest -v tests

clean:
	rm -rf $(BUILD)
