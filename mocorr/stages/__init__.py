# Flow stages, one module each
