# model: the followers' self-heating never acted

The model bench read the follower current from model_load.sp (0.62 mA at tt) and used it only to bias the heat deck's single instance. It never stored it in the parameters, so `load.follower_current` stayed at zero in every model_params.json, and the followers' heating term, which scales with that current, gave nothing. The followers' k was fitted and written, but the law multiplied it by zero.

The bench now stores the current before it sets up the heat deck. At tt on the twin half cells the model's DC gain fell by 0.05 % and the gain error against the transistors went from 0.37 % to 0.32 %. The THD figures moved by less than 0.01 dB.
