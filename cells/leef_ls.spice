* leef_ls placeholder
