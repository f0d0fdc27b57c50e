* models.sp  the switched case needs no device models
