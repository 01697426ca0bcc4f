"""munsdm real-number model: the Icarus runner of rtl/munsdm_model.sv and its fit and trim."""
