* ccsense_buffer
