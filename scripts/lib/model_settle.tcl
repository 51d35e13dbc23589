# Settling run on the transistor detector, pump and filter
