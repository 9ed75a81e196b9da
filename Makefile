CONFIG := signoff/tekstak.toml
CORE := signoff/core.toml
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: main test unit signoff bench trim crossings hotlow gds extract rules picture clean

# Whole pump at the typical corner
main: gds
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
bench: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trim search at one corner, outside CI; results in doc/notes/trim-runs.md. SAMPLES=8 adds the
# mismatch samples of the typical corner.
SAMPLES ?= 0
trim: gds
	signoff sim benches/trim.toml trim --corner $(CORNER) --samples $(SAMPLES)

# Every block bench at the crossings of the ranges, outside CI; results in doc/notes/crossings.md
crossings: extract
	python3 benches/crossings.py

# Efficiency and supply current by block at 1.14 V and 85 C, outside CI; results in
# doc/notes/hot-low-supply.md
HOTLOW := tt_hot_low,slow_hot_low,fast_hot_low
hotlow: gds
	signoff sim benches/hotlow.toml supply --corner $(HOTLOW) -j 3 --out build/hotlow

# Drawn blocks of the pump core, from their netlists in cells/
gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

extract: gds
	signoff extract $(CORE) stage1 stage2 booster levelshift -j 2

# LU.b and the wide-line spacing rules on every drawn layout
LAYOUTS := $(foreach cell,stage1 stage2 booster levelshift core,build/gds/$(cell).gds)
rules: gds
	@status=0; for layout in $(LAYOUTS); do echo "$$layout"; python3 layout/rules.py $$layout || status=1; done; exit $$status

# Picture of the drawn core for the documentation
picture: gds
	python3 layout/picture.py

clean:
	rm -rf build
