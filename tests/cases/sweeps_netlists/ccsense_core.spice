* ccsense_core, extracted by Magic
