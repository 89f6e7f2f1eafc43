# Sizing procedures
