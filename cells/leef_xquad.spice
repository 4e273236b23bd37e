* leef_xquad placeholder
