# Measurements
