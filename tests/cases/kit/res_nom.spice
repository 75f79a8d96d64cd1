* res_nom
