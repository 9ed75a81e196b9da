CONFIG := signoff/tekstak.toml

.PHONY: main test unit signoff bench clean

# Whole pump at the typical corner
main:
	signoff sim $(CONFIG) steady --corner tt

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# One bench at one corner, for example: make bench BENCH=wakeup CORNER=slow
BENCH ?= steady
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
