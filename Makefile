SHELL := bash
KELT := target/release/kelt
CORNER := mos_tt
CELLS := sg13g2_buf_8,sg13g2_nand3b_1,sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_inv_1,sg13g2_nand2_1
LIBRARY := build/lib/$(CORNER)/kelt_$(CORNER).lib
KIT_LIBRARY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SIX := sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_nand3b_1,sg13g2_buf_8,sg13g2_ebufn_2
LIBERTY := build/liberty
SIGMA := build/sigma
SIGMA_CELL := sg13g2_buf_8
SIGMA_NAME := kelt_$(CORNER)_buf_8
SENSITIVITY_CELL := sg13g2_inv_1
SENSITIVITY_NAME := kelt_$(CORNER)_inv_1
SENSITIVITY_SLEW := 0.9519
SENSITIVITY_LOAD := 0.0648
MC_NAME := kelt_$(CORNER)_inv_1_mc
PLAYBACK_SLEW := 0.4851
PLAYBACK_LOAD := 0.0178
DESIGNS := adder4 mux4_xor
CHAIN_CELLS := sg13g2_buf_8,sg13g2_nand3b_1,sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1
CHAIN_PINS := sg13g2_buf_8/A sg13g2_nand3b_1/B sg13g2_a221oi_1/A1 sg13g2_mux2_2/A0 sg13g2_xnor2_1/A
CHAIN_NAME := kelt_$(CORNER)_chain
CHAIN_SLEW := 0.1
PATHSIGMA := build/pathsigma

.PHONY: char test unit liberty paths mapping sigma-gate sigma-sensitivity signoff sample sigma-sample mc-sample ebufn-sigma sensitivity-sample sigma screening sensitivity-a221oi centres chain-sigma pathsigma-gate pathsigma driver-study capacitance-study

char:
	@start=$$SECONDS; cargo build --release --locked; status=$$?; echo "step build: $$((SECONDS - start)) s"; exit $$status
	@start=$$SECONDS; $(KELT) char --cells $(CELLS) --corner $(CORNER) -o $(LIBRARY); status=$$?; echo "step char: $$((SECONDS - start)) s"; exit $$status

test: char unit paths mapping sigma-sensitivity sigma-gate pathsigma-gate signoff

unit:
	@start=$$SECONDS; cargo test --release --locked; status=$$?; echo "step unit tests: $$((SECONDS - start)) s"; exit $$status

paths: char
	@start=$$SECONDS; $(KELT) paths --lib $(LIBRARY) --kit-lib $(KIT_LIBRARY) --corner $(CORNER) tests/cases/paths/*.chain -o build/paths/report.txt; status=$$?; cat build/paths/report.txt 2>/dev/null; echo "step timed paths: $$((SECONDS - start)) s"; exit $$status

# the six-cell subset of the kit, its scaled copy, and both merged with the kit's inverter and NAND
liberty: char
	@$(KELT) subset $(KIT_LIBRARY) --cells $(SIX) -o $(LIBERTY)/six.lib
	@$(KELT) scale $(LIBERTY)/six.lib --group cell_rise --factor 1.10 -o $(LIBERTY)/six_slow.lib
	@$(KELT) subset $(KIT_LIBRARY) --cells sg13g2_inv_1,sg13g2_nand2_1 -o $(LIBERTY)/inv_nand.lib
	@$(KELT) merge $(LIBERTY)/six.lib $(LIBERTY)/inv_nand.lib -o $(LIBERTY)/six_inv_nand.lib
	@$(KELT) merge $(LIBERTY)/six_slow.lib $(LIBERTY)/inv_nand.lib -o $(LIBERTY)/six_slow_inv_nand.lib

mapping: liberty
	@start=$$SECONDS; \
	for design in $(DESIGNS); do \
	  yosys/map.sh $(LIBRARY) tests/cases/designs/$$design.v $$design build/mapping/kelt $(CELLS) || exit 1; \
	  yosys/map.sh $(LIBERTY)/six_inv_nand.lib tests/cases/designs/$$design.v $$design build/mapping/six $(SIX) || exit 1; \
	  yosys/map.sh $(LIBERTY)/six_slow_inv_nand.lib tests/cases/designs/$$design.v $$design build/mapping/six_slow $(SIX) || exit 1; \
	done; \
	echo "step mapping: $$((SECONDS - start)) s"

# inv_1's LVF afresh by Monte Carlo rebased on the sensitivity shape at 200 samples with its
# gate, and the playback of the correlation at a coarse point against 200 samples of other
# seeds. Run after sigma-sensitivity, its sensitivity decks come from the build's cache.
sigma-gate: char
	@start=$$SECONDS; \
	$(KELT) subset $(LIBRARY) --cells $(SENSITIVITY_CELL) -o $(SIGMA)/$(SENSITIVITY_NAME).lib && \
	$(KELT) sigma $(SIGMA)/$(SENSITIVITY_NAME).lib --method mc --samples 200 --seed 1 -o $(SIGMA)/$(MC_NAME)_lvf.lib; \
	status=$$?; cat $(SIGMA)/$(MC_NAME)_lvf.sigma.txt 2>/dev/null; echo "step sigma: $$((SECONDS - start)) s"; \
	[ $$status -eq 0 ] || exit $$status; \
	start=$$SECONDS; \
	$(KELT) playback $(SIGMA)/$(MC_NAME)_lvf.lib --cell $(SENSITIVITY_CELL) --related-pin A --edge rise --slew $(PLAYBACK_SLEW) --load $(PLAYBACK_LOAD) --seed 1001; \
	status=$$?; echo "step playback: $$((SECONDS - start)) s"; exit $$status

# inv_1's LVF and global file afresh by the sensitivity method at 200 samples with its gate and
# the draws comparisons, the playback of one stored correlation against 200 samples of other
# seeds, and the playback of the global file's canonical form against 50 _stat samples
sigma-sensitivity: char
	@start=$$SECONDS; \
	$(KELT) subset $(LIBRARY) --cells $(SENSITIVITY_CELL) -o $(SIGMA)/$(SENSITIVITY_NAME).lib && \
	$(KELT) sigma $(SIGMA)/$(SENSITIVITY_NAME).lib --method sensitivity --samples 200 --seed 1 -o $(SIGMA)/$(SENSITIVITY_NAME)_lvf.lib; \
	status=$$?; cat $(SIGMA)/$(SENSITIVITY_NAME)_lvf.sigma.txt 2>/dev/null; echo "step sensitivity: $$((SECONDS - start)) s"; \
	[ $$status -eq 0 ] || exit $$status; \
	start=$$SECONDS; \
	$(KELT) playback $(SIGMA)/$(SENSITIVITY_NAME)_lvf.lib --cell $(SENSITIVITY_CELL) --related-pin A --edge fall --slew $(SENSITIVITY_SLEW) --load $(SENSITIVITY_LOAD) --seed 1001; \
	status=$$?; echo "step sensitivity playback: $$((SECONDS - start)) s"; \
	[ $$status -eq 0 ] || exit $$status; \
	start=$$SECONDS; \
	$(KELT) playback $(SIGMA)/$(SENSITIVITY_NAME)_lvf.lib --global --cell $(SENSITIVITY_CELL) --related-pin A --edge fall --slew $(SENSITIVITY_SLEW) --load $(SENSITIVITY_LOAD) --seed 1001 --samples 50; \
	status=$$?; echo "step global playback: $$((SECONDS - start)) s"; exit $$status

# path sigma of the five-stage chain from the committed LVF sample and its global file against
# 400 Monte Carlo samples of the chain each for local and for global variation, rising input
pathsigma-gate:
	@start=$$SECONDS; \
	$(KELT) pathsigma samples/$(CHAIN_NAME)_lvf.lib --chain tests/cases/paths/five.chain --edge rise --slew $(CHAIN_SLEW) --samples 400 --seed 1 --step 2 -o $(PATHSIGMA)/five_rise.txt; \
	status=$$?; echo "step path sigma: $$((SECONDS - start)) s"; \
	[ $$status -eq 0 ] || exit $$status; \
	start=$$SECONDS; \
	$(KELT) pathsigma samples/$(CHAIN_NAME)_lvf.lib --chain tests/cases/paths/five.chain --global --edge rise --slew $(CHAIN_SLEW) --samples 400 --seed 1 --step 2 -o $(PATHSIGMA)/five_global_rise.txt; \
	status=$$?; echo "step global path sigma: $$((SECONDS - start)) s"; exit $$status

signoff:
	@start=$$SECONDS; signoff run signoff/kelt.toml; status=$$?; echo "step signoff: $$((SECONDS - start)) s"; exit $$status

sample: char
	cp $(LIBRARY) samples/kelt_$(CORNER).lib

mc-sample: sigma-gate
	cp $(SIGMA)/$(MC_NAME)_lvf.lib $(SIGMA)/$(MC_NAME)_lvf.sigma.txt $(SIGMA)/$(MC_NAME)_lvf.local.csv $(SIGMA)/$(MC_NAME)_lvf.gate.svg samples/

# buf_8's LVF by Monte Carlo rebased on the sensitivity shape at 200 samples, committed as a
# sample, outside CI
sigma-sample: char
	$(KELT) subset $(LIBRARY) --cells $(SIGMA_CELL) -o $(SIGMA)/$(SIGMA_NAME).lib
	$(KELT) sigma $(SIGMA)/$(SIGMA_NAME).lib --method mc --samples 200 --seed 1 -o $(SIGMA)/$(SIGMA_NAME)_lvf.lib
	cp $(SIGMA)/$(SIGMA_NAME)_lvf.lib $(SIGMA)/$(SIGMA_NAME)_lvf.sigma.txt $(SIGMA)/$(SIGMA_NAME)_lvf.local.csv $(SIGMA)/$(SIGMA_NAME)_lvf.gate.svg samples/

sensitivity-sample: sigma-sensitivity
	cp $(SIGMA)/$(SENSITIVITY_NAME)_lvf.lib $(SIGMA)/$(SENSITIVITY_NAME)_lvf.sigma.txt $(SIGMA)/$(SENSITIVITY_NAME)_lvf.local.csv $(SIGMA)/$(SENSITIVITY_NAME)_lvf.global.csv $(SIGMA)/$(SENSITIVITY_NAME)_lvf.gate.svg samples/

# sg13g2_ebufn_2's groups from TE_B by Monte Carlo rebased on the sensitivity shape at 200
# samples, its report committed, outside CI
ebufn-sigma: char
	$(KELT) subset $(LIBRARY) --cells sg13g2_ebufn_2 -o $(SIGMA)/kelt_$(CORNER)_ebufn_2.lib
	$(KELT) sigma $(SIGMA)/kelt_$(CORNER)_ebufn_2.lib --method mc --samples 200 --seed 1 --related-pin TE_B -o $(SIGMA)/kelt_$(CORNER)_ebufn_2_lvf.lib
	cp $(SIGMA)/kelt_$(CORNER)_ebufn_2_lvf.sigma.txt samples/kelt_$(CORNER)_ebufn_2_te_b_lvf.sigma.txt

# the screening of every group of the written cells by the sensitivity method, outside CI
screening: char
	$(KELT) sigma $(LIBRARY) --method sensitivity --samples 200 --seed 1 --screen-only -o build/screening/kelt_$(CORNER)_lvf.lib

# the sensitivity LVF of sg13g2_a221oi_1 from A1 at 200 samples, outside CI
sensitivity-a221oi: char
	$(KELT) subset $(LIBRARY) --cells sg13g2_a221oi_1 -o build/a221oi/kelt_$(CORNER)_a221oi_1.lib
	$(KELT) sigma build/a221oi/kelt_$(CORNER)_a221oi_1.lib --method sensitivity --samples 200 --seed 1 --related-pin A1 -o build/a221oi/kelt_$(CORNER)_a221oi_1_lvf.lib

# the sensitivity LVF of the five-stage chain's groups at 200 samples, committed as a sample,
# outside CI
chain-sigma: char
	$(KELT) subset $(LIBRARY) --cells $(CHAIN_CELLS) -o $(SIGMA)/$(CHAIN_NAME).lib
	$(KELT) sigma $(SIGMA)/$(CHAIN_NAME).lib --method sensitivity --samples 200 --seed 1 $(addprefix --related-pin ,$(CHAIN_PINS)) -o $(SIGMA)/$(CHAIN_NAME)_lvf.lib
	cp $(SIGMA)/$(CHAIN_NAME)_lvf.lib $(SIGMA)/$(CHAIN_NAME)_lvf.sigma.txt $(SIGMA)/$(CHAIN_NAME)_lvf.local.csv $(SIGMA)/$(CHAIN_NAME)_lvf.global.csv $(SIGMA)/$(CHAIN_NAME)_lvf.gate.svg samples/

# the path sigma gate for local and global variation, both input edges, on two seed sets with
# the step test at 1 ps, every report committed, outside CI
pathsigma: char
	@failed=0; \
	for variation in local global; do \
	  for seed in 1 1001; do \
	    for edge in rise fall; do \
	      name=five_$$edge; [ $$variation = local ] || name=five_global_$$edge; [ $$seed -eq 1 ] || name=$${name}_seed$$seed; \
	      flag=; [ $$variation = local ] || flag=--global; \
	      $(KELT) pathsigma samples/$(CHAIN_NAME)_lvf.lib --chain tests/cases/paths/five.chain $$flag --edge $$edge --slew $(CHAIN_SLEW) --samples 400 --seed $$seed --step 2 --step-test 1 -o $(PATHSIGMA)/$$name.txt || failed=1; \
	      cp $(PATHSIGMA)/$$name.txt samples/$(CHAIN_NAME)_$$name.pathsigma.txt || exit 1; \
	    done; \
	  done; \
	done; \
	exit $$failed

# each stage of the five-stage chain driven by a ramp, by candidate driver waveforms and by a
# replay of its real input edge, 200 samples, its report committed, outside CI
driver-study:
	cargo build --release --locked
	$(KELT) driver-study samples/$(CHAIN_NAME)_lvf.lib --chain tests/cases/paths/five.chain --slew $(CHAIN_SLEW) --samples 200 --seed 1 -o build/study/driver_study.txt
	cp build/study/driver_study.txt samples/$(CHAIN_NAME)_driver_study.txt

# every input pin of the written cells in each capacitance window at each slew of the kit
# template, a copy of the library for each timed over every chain, the report committed, outside CI
capacitance-study:
	cargo build --release --locked
	$(KELT) char --cells $(CELLS) --corner $(CORNER) --window-copies build/study/capacitance -o build/study/capacitance/kelt_$(CORNER).lib
	@$(KELT) capacitance-study --lib build/study/capacitance/kelt_$(CORNER).lib --corner $(CORNER) tests/cases/paths/*.chain -o build/study/capacitance/study.txt; \
	status=$$?; cat build/study/capacitance/study.txt; cp build/study/capacitance/study.txt samples/kelt_$(CORNER)_capacitance_study.txt || exit 1; exit $$status

# the written cells at 200 samples, outside CI
sigma: char
	$(KELT) sigma $(LIBRARY) --method mc --samples 200 --seed 1 -o build/lib/$(CORNER)/kelt_$(CORNER)_lvf.lib

# every centre that the refinement rule skipped, simulated once against the tables, outside CI
centres:
	cargo build --release --locked
	$(KELT) char --cells $(CELLS) --corner $(CORNER) --all-centres -o build/centres/kelt_$(CORNER).lib
