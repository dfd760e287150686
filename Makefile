MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG = signoff/sg13g2_csl.toml
LOGS = build/logs

.PHONY: all cells cell drives views test tests signoff clean

all: cells

# every cell of cells/cells.tcl into build/
cells:
	@mkdir -p $(LOGS)
	@$(MAGIC) gen/build.tcl < /dev/null > $(LOGS)/cells.log 2>&1 || { grep -a '^build:' $(LOGS)/cells.log || tail -20 $(LOGS)/cells.log; exit 1; }
	@grep -a '^built' $(LOGS)/cells.log

# one new inverter drive into build/cell: make cell NAME=csl_inv_x I=15u GV=3
cell:
	@test -n "$(NAME)" -a -n "$(I)" -a -n "$(GV)" || { echo "usage: make cell NAME=csl_inv_x I=15u GV=3"; exit 2; }
	@mkdir -p $(LOGS)
	@$(MAGIC) gen/build.tcl --out build/cell --name $(NAME) --kind inv --current $(I) --gv $(GV) < /dev/null > $(LOGS)/$(NAME).log 2>&1 || { grep -a '^build:' $(LOGS)/$(NAME).log || tail -20 $(LOGS)/$(NAME).log; exit 1; }
	@grep -a '^built' $(LOGS)/$(NAME).log

# the generator's largest drive and a 4 I0 drive, through drc, lvs and lef
drives:
	@mkdir -p $(LOGS)
	@for drive in 40 100; do \
	    $(MAGIC) gen/build.tcl --out build/drives --name csl_inv_i$$drive --kind inv --current $${drive}u --gv 5 \
	        < /dev/null > $(LOGS)/drives.log 2>&1 || { grep -a '^build:' $(LOGS)/drives.log || tail -20 $(LOGS)/drives.log; exit 1; }; \
	    grep -a '^built' $(LOGS)/drives.log; \
	done
	signoff run signoff/sg13g2_csl_drives.toml --only drc,lvs,lef

# copy the rebuilt views over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

tests:
	@start=$$(date +%s); status=0; tclsh tests/all.tcl || status=$$?; echo "make: tests took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: cells
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; echo "make: signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test: tests
	@start=$$(date +%s); $(MAKE) --no-print-directory cells || exit 1; echo "make: cell build took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory drives || exit 1; echo "make: drives took $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
