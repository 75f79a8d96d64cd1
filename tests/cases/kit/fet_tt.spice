* fet_tt
