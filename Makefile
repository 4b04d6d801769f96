# Huacol build

IVERILOG ?= iverilog
BUILD := build
LEVEL ?= 0.5

.PHONY: all rtl column test clean

all: rtl

rtl: $(BUILD)/rtl/trim_search.vvp

$(BUILD)/rtl/trim_search.vvp: rtl/trim_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

column: rtl
	signoff sim -j 1 signoff/huacol.toml column --corner tt --at level=$(LEVEL) --out $(BUILD)/column

test:
	python3 -m pytest -v tests

clean:
	rm -rf $(BUILD)
