CONFIG := signoff/tekstak.toml
CORE := signoff/core.toml
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: main test unit signoff bench gds rules picture clean

# Whole pump at the typical corner
main:
	signoff sim $(CONFIG) steady --corner tt

test: unit rules signoff

unit:
	python3 -m pytest -q tests

signoff: gds
	signoff run $(CONFIG)
	signoff run $(CORE) -j 2

# One bench at one corner, for example: make bench BENCH=wakeup CORNER=slow
BENCH ?= steady
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Drawn blocks of the pump core, from their netlists in cells/
gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

# LU.b and the wide-line spacing rules on every drawn layout
LAYOUTS := $(foreach cell,stage1 stage2 booster levelshift core,build/gds/$(cell).gds)
rules: gds
	@status=0; for layout in $(LAYOUTS); do echo "$$layout"; python3 layout/rules.py $$layout || status=1; done; exit $$status

# Picture of the drawn core for the documentation
picture: gds
	python3 layout/picture.py

clean:
	rm -rf build
