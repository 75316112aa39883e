# d_cosim libraries: the logic with its register writer for the transistor loop, and the loop model
COSIM_DIR := build/cosim
LOGIC_SOURCES := tb/loop_cosim.sv tb/dll_ctrl_cosim.sv $(sort $(wildcard rtl/*.sv))
MODEL_SOURCES := model/model_top.sv model/plant.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/loop_cosim.so $(COSIM_DIR)/model_top.so $(COSIM_DIR)/loop_drive.so

$(COSIM_DIR)/loop_cosim.so: $(LOGIC_SOURCES) tb/build_cosim.sh
	sh tb/build_cosim.sh $(COSIM_DIR) loop_cosim $(LOGIC_SOURCES)

# The plant needs delays, so the model is built with --timing
$(COSIM_DIR)/model_top.so: $(MODEL_SOURCES) $(LOGIC_SOURCES) tb/build_cosim.sh
	sh tb/build_cosim.sh $(COSIM_DIR) model_top $(MODEL_SOURCES) $(LOGIC_SOURCES) -- --timing

# The same model with CK and its inputs made inside, for the model bench
$(COSIM_DIR)/loop_drive.so: model/loop_drive.sv $(MODEL_SOURCES) $(LOGIC_SOURCES) tb/build_cosim.sh
	sh tb/build_cosim.sh $(COSIM_DIR) loop_drive model/loop_drive.sv $(MODEL_SOURCES) $(LOGIC_SOURCES) -- --timing
