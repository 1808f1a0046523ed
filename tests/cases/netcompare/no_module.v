// pair: the module was cut off before its header
