# Penvane
