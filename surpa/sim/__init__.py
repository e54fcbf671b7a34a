# Simulation runner and raw-file reader
