# Mocorr surrogate characterisation kit
