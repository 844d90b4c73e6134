"""One measurement procedure per file: delay (NLDM grid), leakage, resim (independent check), cdv (C*dV/Iavg)."""
