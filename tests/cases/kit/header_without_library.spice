.include models.lib
