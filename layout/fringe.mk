# FRINGE CHECK
# Outside CI. conv at tt on the merged netlists of the macro's configuration
# and on Magic's per-finger netlists (benches/per_finger.toml). The merge puts
# back the outer fringe that one ng device lacks, so both runs must agree.
FRINGE      ?= $(BUILD)/fringe_check
FRINGE_GAIN_DB := 0.05
FRINGE_S11_DB  := 0.1
MERGED_LOG     ?= $(FRINGE)/merged.log
PER_FINGER_LOG ?= $(FRINGE)/per_finger.log

.PHONY: fringe-check fringe-compare

fringe-check: extracted
	@mkdir -p $(FRINGE)
	set -o pipefail; signoff sim signoff/spire_mix.toml conv --corner tt -j 1 --out $(FRINGE)/merged | tee $(MERGED_LOG)
	set -o pipefail; signoff sim benches/per_finger.toml conv --corner tt -j 1 --out $(FRINGE)/per_finger | tee $(PER_FINGER_LOG)
	@$(MAKE) --no-print-directory fringe-compare MERGED_LOG=$(MERGED_LOG) PER_FINGER_LOG=$(PER_FINGER_LOG)

# gain_db and s11_db from the figure line of each log, exactly one line a log
fringe-compare:
	@awk -v gain_tolerance=$(FRINGE_GAIN_DB) -v s11_tolerance=$(FRINGE_S11_DB) ' \
	  FNR == 1 { file++; name[file] = FILENAME } \
	  /^conv tt: / { \
	    lines[file]++; \
	    count = split($$0, words, /[ ,]+/); \
	    for (i = 1; i <= count; i++) { \
	      split(words[i], pair, "="); \
	      if ((pair[1] == "gain_db" || pair[1] == "s11_db") && pair[2] ~ /^-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$$/) \
	        figure[file, pair[1]] = pair[2] + 0; \
	    } \
	  } \
	  END { \
	    if (file != 2) { print "fringe-compare: two logs expected, " file + 0 " read"; exit 1 } \
	    for (f = 1; f <= 2; f++) \
	      if (lines[f] != 1 || !((f, "gain_db") in figure) || !((f, "s11_db") in figure)) { \
	        print "fringe-compare: " name[f] ": no single conv tt line with gain_db and s11_db"; exit 1 } \
	    gain = figure[1, "gain_db"] - figure[2, "gain_db"]; \
	    s11 = figure[1, "s11_db"] - figure[2, "s11_db"]; \
	    printf "%-8s %10s %12s %12s %10s\n", "figure", "merged", "per-finger", "difference", "tolerance"; \
	    printf "%-8s %10.3f %12.3f %12.3f %10.2f\n", "gain_db", figure[1, "gain_db"], figure[2, "gain_db"], gain, gain_tolerance; \
	    printf "%-8s %10.3f %12.3f %12.3f %10.2f\n", "s11_db", figure[1, "s11_db"], figure[2, "s11_db"], s11, s11_tolerance; \
	    if (gain < -gain_tolerance || gain > gain_tolerance || s11 < -s11_tolerance || s11 > s11_tolerance) { \
	      print "fringe-check: FAIL, the merged and per-finger netlists disagree"; exit 1 } \
	    print "fringe-check: PASS" \
	  }' $(MERGED_LOG) $(PER_FINGER_LOG)
