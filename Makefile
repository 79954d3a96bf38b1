.PHONY: all logic test clean

all: logic

# logic: synthesised control logic as a SPICE netlist of kit cells
logic:

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
