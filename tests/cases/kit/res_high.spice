* res_high
