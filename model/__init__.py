# artia model of errors and noise
