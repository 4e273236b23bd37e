* leef_vgnd placeholder
