# DATASHEET RECORDS AND PLOTS
# Outside CI. The records run on benches/datasheet.toml, the macro's own
# configuration with the band and lo_leak benches added.
RUN   ?= $(BUILD)/signoff/spire_mix
BAND  ?= $(BUILD)/datasheet/band
LEAK  ?= $(BUILD)/datasheet/lo_leak
TWO_TONE ?= $(BUILD)/datasheet/two_tone
TRIM  ?= $(RUN)/spec/trim/tt_sample_1
MODEL ?= $(BUILD)/model
CORE_PICTURES := $(BUILD)/datasheet/core

# RF channels on bins of the 200 ns window; 2.48 GHz stands for the 2.4835 GHz band edge
BAND_RF := 2.36e9,2.385e9,2.405e9,2.44e9,2.48e9

.PHONY: band lo-leak two-tone pins datasheet-plots

band: layout
	signoff sim benches/datasheet.toml band --corner tt,slow_cold,fast_hot --at frf=$(BAND_RF) \
	  -j 3 --out $(BAND)

lo-leak: layout
	signoff sim benches/datasheet.toml lo_leak --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out $(LEAK)/corners
	signoff sim benches/datasheet.toml lo_leak --corner tt --samples 10 -j 3 --out $(LEAK)/mismatch

# LO pin admittance, iref pin voltage, IF output impedance and bandwidth
pins: layout
	signoff sim benches/datasheet.toml pins --corner tt,slow_cold,fast_hot -j 3 --out $(BUILD)/datasheet/pins

# IIP3 and IIP2 at two tone levels a corner, without mismatch
two-tone: layout
	signoff sim benches/datasheet.toml two_tone --corner tt,slow_cold,fast_hot --samples 0 \
	  --at ptone=-25,-20 -j 3 --out $(TWO_TONE)

datasheet-plots: layout
	klayout -zz -rd datasheet=$(CORE_PICTURES) -r layout/render_core.py
	$(PYTHON) tools/datasheet_plots.py band $(BAND) doc/datasheet_band.png
	$(PYTHON) tools/datasheet_plots.py compression $(RUN) doc/datasheet_compression.png --model $(MODEL)
	$(PYTHON) tools/datasheet_plots.py offset $(RUN) doc/datasheet_offset.png
	$(PYTHON) tools/datasheet_plots.py trim $(TRIM) doc/datasheet_trim.png
	$(PYTHON) tools/datasheet_plots.py core $(CORE_PICTURES) doc/datasheet_core.png
	$(PYTHON) tools/datasheet_plots.py lo-leak $(LEAK) doc/datasheet_lo_leak.png
