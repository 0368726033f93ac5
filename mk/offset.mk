# Comparator offset runs on one flash slice

OFFSET_CONFIG := mk/offset.toml

.PHONY: comparator-offset comparator-offset-300

# Thirty fixed-seed samples of the slice at one corner, for example CORNER=ss_cold
comparator-offset: netlists
	signoff sim -j 1 $(OFFSET_CONFIG) comparator_offset --corner $(CORNER) --samples 30 --out build/signoff/comparator-offset-$(CORNER)

# Offset of the +50 mV comparator over 300 samples at tt and ss_cold, both at full bias.
# The mean, sigma and largest offset of each corner go to build/comparator-offset-300.txt.
comparator-offset-300: netlists
	signoff sim -j 2 $(OFFSET_CONFIG) comparator_offset --corner tt --samples 300 --out build/signoff/comparator-offset-300-tt
	signoff sim -j 2 $(OFFSET_CONFIG) comparator_offset --corner ss_cold --samples 300 --out build/signoff/comparator-offset-300-ss_cold
	@rm -f build/comparator-offset-300.txt
	@for corner in tt ss_cold; do \
	  grep -h '^offset_mv = ' build/signoff/comparator-offset-300-$$corner/spec/comparator_offset/*/run.log | \
	  awk -v corner=$$corner '{ n++; s += $$3; q += $$3*$$3; a = $$3 < 0 ? -$$3 : $$3; if (a > w) w = a; if ($$3 == 1000) f++ } \
	    END { m = s/n; printf "%s: %d samples, mean %.2f mV, sigma %.2f mV, largest |offset| %.2f mV, %d failed\n", corner, n, m, sqrt((q - n*m*m)/(n - 1)), w, f }' \
	  | tee -a build/comparator-offset-300.txt; \
	done
