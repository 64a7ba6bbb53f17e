V{{PIN}} {{PIN}} 0 {{VOLTS}}
