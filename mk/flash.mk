# Flash quantizer runs

.PHONY: comparator-300

# Offset of the +50 mV comparator over 300 mismatch samples at tt and ss_cold, for the
# design review's 6 mV target; the sigma and mean go to build/comparator-300.txt.
comparator-300: netlists
	signoff sim $(CONFIG) comparator --corner tt --samples 300 -j 2 --out build/signoff/comparator-300-tt
	signoff sim $(CONFIG) comparator --corner ss_cold --samples 300 -j 2 --out build/signoff/comparator-300-ss_cold
	@rm -f build/comparator-300.txt
	@for corner in tt ss_cold; do \
	  grep -h '^offset_mv = ' build/signoff/comparator-300-$$corner/spec/comparator/*/run.log | \
	  awk -v corner=$$corner '{ n++; s += $$3; q += $$3*$$3 } END { m = s/n; printf "%s: %d samples, mean %.2f mV, sigma %.2f mV\n", corner, n, m, sqrt((q - n*m*m)/(n - 1)) }' \
	  | tee -a build/comparator-300.txt; \
	done
