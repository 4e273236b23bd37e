* leef_bias placeholder
