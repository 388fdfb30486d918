SHELL := bash
KELT := target/release/kelt
CORNER := mos_tt
CELLS := sg13g2_buf_8,sg13g2_nand3b_1,sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_ebufn_2
LIBRARY := build/lib/$(CORNER)/kelt_$(CORNER).lib

.PHONY: char test unit signoff sample

char:
	@start=$$SECONDS; cargo build --release --locked; echo "step build: $$((SECONDS - start)) s"
	@start=$$SECONDS; $(KELT) char --cells $(CELLS) --corner $(CORNER) -o $(LIBRARY); echo "step char: $$((SECONDS - start)) s"

test: char unit signoff

unit:
	@start=$$SECONDS; cargo test --release --locked; echo "step unit tests: $$((SECONDS - start)) s"

signoff:
	@start=$$SECONDS; signoff run signoff/kelt.toml; status=$$?; echo "step signoff: $$((SECONDS - start)) s"; exit $$status

sample: char
	cp $(LIBRARY) samples/kelt_$(CORNER).lib
