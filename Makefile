# Goava: tables, model, logic, benches, tests and sign-off.
CONFIG  := signoff/goava.toml
CORNER  ?= tt
BENCHES := loop critpath psrr stability startup

.PHONY: all tables model rtl layout flow test signoff record $(BENCHES)

all: model rtl layout flow

tables:
	python3 sizing/gmid.py
	python3 sizing/delays.py

model:
	python3 -m model

rtl: build/rtl/wake_seq.vvp build/rtl/wake_seq.json

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/wake_seq.json: rtl/wake_seq.sv
	mkdir -p build/rtl
	yosys -q -p "read_slang $<; synth -top wake_seq; write_json $@"

layout:
	python3 layout/core.py build/layout/core.gds

# the sequencer through the stock flow; its routed netlist must equal rtl/wake_seq_routed.v
flow:
	python3 flow/run.py build/flow

test:
	python3 -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run signoff/core.toml
	signoff run signoff/goava.toml

# the loop on a -3 dBFS tone for 2,048 samples, hours at one thread: outside CI (doc/long-record.md)
record: layout
	signoff sim benches/record.toml loop_record --corner $(CORNER)
