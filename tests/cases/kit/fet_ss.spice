* fet_ss
