* leef_ptat placeholder
