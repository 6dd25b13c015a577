# ----------------------------------------------------------------------------
# model.mk : real-number model, its frame runner and its bench
# ----------------------------------------------------------------------------
MODEL_DIR := build/model
MODEL_SRC := model/linosa_model.sv model/model_frames.sv

$(MODEL_DIR)/frames.vvp: $(MODEL_SRC) $(RTL_SRC)
	@mkdir -p $(MODEL_DIR)
	$(IVERILOG) -g2012 -o $@ $(MODEL_SRC) $(RTL_SRC)

# The model bench at one corner: block runs, the model and the whole
# channel on the extracted core, with the figures of rows model_gain and
# nonlinearity.
model: build pex
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT)

.PHONY: model
