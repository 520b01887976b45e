"""CESIA sizes pseudo-differential inverter OTAs and their constant-gm bias on SKY130."""
