* models.sp  the Miller case needs no device models
