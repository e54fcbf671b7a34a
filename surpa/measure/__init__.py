# Own measurements
