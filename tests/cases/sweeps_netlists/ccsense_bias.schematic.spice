* ccsense_bias
