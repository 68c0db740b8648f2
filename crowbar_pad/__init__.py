# crowbar-pad measurements and model
