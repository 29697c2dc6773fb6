PYTHON ?= python3
BUILD := build
export PDK_ROOT ?= /opt/pdk

.PHONY: all tables sizing ctrl test clean

all: tables ctrl

tables: $(BUILD)/gmid/nfet_01v8.pkl

$(BUILD)/gmid/nfet_01v8.pkl: sizing/gmid_sweep.sp llano/gmid.py
	rm -rf $(BUILD)/gmid && mkdir -p $(BUILD)/gmid/run
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $(BUILD)/gmid/run/.spiceinit
	sed -e "s#{PDK_ROOT}#$(PDK_ROOT)#g" -e "s#{OUT}#$(abspath $(BUILD))/gmid#g" sizing/gmid_sweep.sp > $(BUILD)/gmid/run/sweep.sp
	cd $(BUILD)/gmid/run && ngspice -b sweep.sp > sweep.log 2>&1
	! grep -qi "error" $(BUILD)/gmid/run/sweep.log
	$(PYTHON) -m llano.gmid $(BUILD)/gmid

clean:
	rm -rf $(BUILD)
