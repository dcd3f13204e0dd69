PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/welsor.toml

CHANNELS := benches/channel/stripline_14db.sp benches/channel/stripline_18db.sp

.PHONY: all channel model test lane offset signoff plots clean

all: channel benches/summer.sp model

channel: $(CHANNELS)

$(CHANNELS) &: benches/channel/stripline.py
	$(PYTHON) benches/channel/stripline.py benches/channel

benches/summer.sp: benches/summer_deck.py benches/channel/stripline_14db.sp welsor/prbs.py
	$(PYTHON) benches/summer_deck.py

model:
	$(MAKE) -C model

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider
	$(MAKE) -C model test
	$(MAKE) -C logic all

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

offset:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt -j 2

signoff:
	$(SIGNOFF) run $(CONFIG)

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
	$(MAKE) -C model clean
	$(MAKE) -C logic clean
