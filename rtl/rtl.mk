# CONTROLLER FOR D_COSIM
COSIM_RTL := rtl/sar_therm.sv rtl/sar_ctrl.sv rtl/sar_cosim.sv
COSIM_LIB := build/cosim/sar_cosim.so

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after the last .v argument, so with .sv sources
# alone it writes a file called .so, which is renamed once the build is
# checked. It exits 0 on a failed build, hence the checks on its products.
$(COSIM_LIB): $(COSIM_RTL) rtl/rtl.mk
	@rm -rf build/cosim
	@mkdir -p build/cosim
	@echo "vlnggen: $@"
	@cd build/cosim && ngspice vlnggen $(COSIM_RTL:%=$(CURDIR)/%) > vlnggen.log 2>&1 < /dev/null; \
	test -s .so || { tail -n 20 vlnggen.log; echo "vlnggen built no library (log: build/cosim/vlnggen.log)" >&2; exit 1; }
	@test "$$(grep -o 'VL_DATA([0-9]*,din,[0-9,]*)' build/cosim/_obj_dir/inputs.h)" = "VL_DATA(8,din,2,0)" && \
	test "$$(grep -o 'VL_DATA([0-9]*,dout[a-z_]*,[0-9,]*)' build/cosim/_obj_dir/outputs.h | tr '\n' ' ')" = \
		"VL_DATA(,dout_upper,24,0) VL_DATA(,dout_lower,23,0) " || \
		{ echo "vlnggen changed the order of the d_cosim vectors (build/cosim/_obj_dir)" >&2; exit 1; }
	@mv build/cosim/.so $@
