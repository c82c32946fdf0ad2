"""dml_line16's datasheet figures: STA on the routed block and transistor-level runs of the line."""
