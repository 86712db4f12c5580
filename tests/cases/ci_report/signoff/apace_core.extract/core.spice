* extracted core, not a configuration
