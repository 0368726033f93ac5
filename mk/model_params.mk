# Parameters of the real-number model from block runs

.PHONY: characterise

# Characterise at one corner in both speeds, for example make characterise CORNER=ss_cold;
# each run writes model_params.txt in its folder under build/signoff/characterise-CORNER
characterise: netlists layout
	signoff sim -j 1 $(CONFIG) model --corner $(CORNER) --at lowpower=0,1 --out build/signoff/characterise-$(CORNER)
