"""Device lists of the odometer blocks"""
